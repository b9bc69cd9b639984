v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -460 -200 0 0 {name=p1 lab=VG}
C {iopin.sym} -460 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -460 -140 0 0 {name=p3 lab=D}
C {opin.sym} -460 -110 0 0 {name=p4 lab=GO}
C {opin.sym} -460 -80 0 0 {name=p5 lab=GD}
T {every gate runs from VG, so an on switch sees exactly VG and the driver draws no static current} -460 -300 0 0 0.25 0.25 {}
T {GO = NAND(db, GD) and GD = NAND(D, GO): a gate falls only once the other one is high} -460 -270 0 0 0.25 0.25 {}
T {input inverter} -300 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 20 0 0 {name=MIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 -10 0 1 {name=l1 lab=VG}
C {lab_pin.sym} -300 20 0 0 {name=l2 lab=D}
C {lab_pin.sym} -260 50 0 1 {name=l3 lab=db}
C {lab_pin.sym} -260 20 0 1 {name=l4 lab=VG}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 140 0 0 {name=MIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -260 110 0 1 {name=l5 lab=db}
C {lab_pin.sym} -300 140 0 0 {name=l6 lab=D}
C {lab_pin.sym} -260 170 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -260 140 0 1 {name=l8 lab=VSS}
T {D swings to VDD above VG, which holds the PMOS off} -300 200 0 0 0.2 0.2 {}
T {out switch gate} -80 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 20 0 0 {name=MOPA l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -60 -10 0 1 {name=l11 lab=VG}
C {lab_pin.sym} -100 20 0 0 {name=l12 lab=db}
C {lab_pin.sym} -60 50 0 1 {name=l13 lab=GO}
C {lab_pin.sym} -60 20 0 1 {name=l14 lab=VG}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 20 0 0 {name=MOPB l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -10 0 1 {name=l15 lab=VG}
C {lab_pin.sym} 20 20 0 0 {name=l16 lab=GD}
C {lab_pin.sym} 60 50 0 1 {name=l17 lab=GO}
C {lab_pin.sym} 60 20 0 1 {name=l18 lab=VG}
T {12 um lifts 2.3 pF to VG in about 3 ns} -80 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 140 0 0 {name=MONA l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 110 0 1 {name=l19 lab=GO}
C {lab_pin.sym} -100 140 0 0 {name=l20 lab=GD}
C {lab_pin.sym} -60 170 0 1 {name=l21 lab=ostack}
C {lab_pin.sym} -60 140 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 240 0 0 {name=MONB l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 210 0 1 {name=l23 lab=ostack}
C {lab_pin.sym} -100 240 0 0 {name=l24 lab=db}
C {lab_pin.sym} -60 270 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} -60 240 0 1 {name=l26 lab=VSS}
T {weak stack, so a gate falls about twice as slowly as it rises} -80 300 0 0 0.2 0.2 {}
T {dump switch gate} 200 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 20 0 0 {name=MDPA l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -10 0 1 {name=l31 lab=VG}
C {lab_pin.sym} 180 20 0 0 {name=l32 lab=D}
C {lab_pin.sym} 220 50 0 1 {name=l33 lab=GD}
C {lab_pin.sym} 220 20 0 1 {name=l34 lab=VG}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 20 0 0 {name=MDPB l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -10 0 1 {name=l35 lab=VG}
C {lab_pin.sym} 300 20 0 0 {name=l36 lab=GO}
C {lab_pin.sym} 340 50 0 1 {name=l37 lab=GD}
C {lab_pin.sym} 340 20 0 1 {name=l38 lab=VG}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 140 0 0 {name=MDNA l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 110 0 1 {name=l39 lab=GD}
C {lab_pin.sym} 180 140 0 0 {name=l40 lab=GO}
C {lab_pin.sym} 220 170 0 1 {name=l41 lab=dstack}
C {lab_pin.sym} 220 140 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=MDNB l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 210 0 1 {name=l43 lab=dstack}
C {lab_pin.sym} 180 240 0 0 {name=l44 lab=D}
C {lab_pin.sym} 220 270 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 220 240 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 420 140 0 0 {name=CW1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 420 110 0 1 {name=l51 lab=db}
C {lab_pin.sym} 420 170 0 1 {name=l52 lab=VSS}
T {estimated wire load} 420 200 0 0 0.2 0.2 {}
