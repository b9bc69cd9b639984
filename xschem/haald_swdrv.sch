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
T {GO = NAND(db, db delayed) and GD = NAND(D, D delayed): each gate rises at once and falls two slow stages later} -460 -270 0 0 0.25 0.25 {}
T {no cross-coupling, so the driver holds no state of its own} -460 -240 0 0 0.25 0.25 {}
T {input inverter} -300 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 20 0 0 {name=MIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 -10 0 1 {name=l1 lab=VG}
C {lab_pin.sym} -300 20 0 0 {name=l2 lab=D}
C {lab_pin.sym} -260 50 0 1 {name=l3 lab=db}
C {lab_pin.sym} -260 20 0 1 {name=l4 lab=VG}
T {D swings to VDD above VG, which holds the PMOS off} -240 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 140 0 0 {name=MIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -260 110 0 1 {name=l5 lab=db}
C {lab_pin.sym} -300 140 0 0 {name=l6 lab=D}
C {lab_pin.sym} -260 170 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -260 140 0 1 {name=l8 lab=VSS}
T {delay chains, long L for about 2 ns a stage} -300 260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 340 0 0 {name=MAP1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 310 0 1 {name=l9 lab=VG}
C {lab_pin.sym} -300 340 0 0 {name=l10 lab=D}
C {lab_pin.sym} -260 370 0 1 {name=l11 lab=a1}
C {lab_pin.sym} -260 340 0 1 {name=l12 lab=VG}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 460 0 0 {name=MAN1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -260 430 0 1 {name=l13 lab=a1}
C {lab_pin.sym} -300 460 0 0 {name=l14 lab=D}
C {lab_pin.sym} -260 490 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -260 460 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 340 0 0 {name=MAP2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 310 0 1 {name=l17 lab=VG}
C {lab_pin.sym} -60 340 0 0 {name=l18 lab=a1}
C {lab_pin.sym} -20 370 0 1 {name=l19 lab=a2}
C {lab_pin.sym} -20 340 0 1 {name=l20 lab=VG}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 460 0 0 {name=MAN2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 430 0 1 {name=l21 lab=a2}
C {lab_pin.sym} -60 460 0 0 {name=l22 lab=a1}
C {lab_pin.sym} -20 490 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} -20 460 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 340 0 0 {name=MBP1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 310 0 1 {name=l25 lab=VG}
C {lab_pin.sym} 200 340 0 0 {name=l26 lab=db}
C {lab_pin.sym} 240 370 0 1 {name=l27 lab=b1}
C {lab_pin.sym} 240 340 0 1 {name=l28 lab=VG}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 460 0 0 {name=MBN1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 430 0 1 {name=l29 lab=b1}
C {lab_pin.sym} 200 460 0 0 {name=l30 lab=db}
C {lab_pin.sym} 240 490 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 240 460 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 340 0 0 {name=MBP2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 310 0 1 {name=l33 lab=VG}
C {lab_pin.sym} 440 340 0 0 {name=l34 lab=b1}
C {lab_pin.sym} 480 370 0 1 {name=l35 lab=b2}
C {lab_pin.sym} 480 340 0 1 {name=l36 lab=VG}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 460 0 0 {name=MBN2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 430 0 1 {name=l37 lab=b2}
C {lab_pin.sym} 440 460 0 0 {name=l38 lab=b1}
C {lab_pin.sym} 480 490 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 480 460 0 1 {name=l40 lab=VSS}
T {out switch gate} 720 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 20 0 0 {name=MOPA l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -10 0 1 {name=l41 lab=VG}
C {lab_pin.sym} 700 20 0 0 {name=l42 lab=db}
C {lab_pin.sym} 740 50 0 1 {name=l43 lab=GO}
C {lab_pin.sym} 740 20 0 1 {name=l44 lab=VG}
T {12 um lifts 2.3 pF to VG in about 3 ns} 760 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 20 0 0 {name=MOPB l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -10 0 1 {name=l45 lab=VG}
C {lab_pin.sym} 820 20 0 0 {name=l46 lab=b2}
C {lab_pin.sym} 860 50 0 1 {name=l47 lab=GO}
C {lab_pin.sym} 860 20 0 1 {name=l48 lab=VG}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 140 0 0 {name=MONA l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 110 0 1 {name=l49 lab=GO}
C {lab_pin.sym} 700 140 0 0 {name=l50 lab=b2}
C {lab_pin.sym} 740 170 0 1 {name=l51 lab=ostack}
C {lab_pin.sym} 740 140 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 240 0 0 {name=MONB l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 210 0 1 {name=l53 lab=ostack}
C {lab_pin.sym} 700 240 0 0 {name=l54 lab=db}
C {lab_pin.sym} 740 270 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 740 240 0 1 {name=l56 lab=VSS}
T {weak stack, so a gate falls about twice as slowly as it rises} 760 230 0 0 0.2 0.2 {}
T {dump switch gate} 1040 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 20 0 0 {name=MDPA l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -10 0 1 {name=l57 lab=VG}
C {lab_pin.sym} 1020 20 0 0 {name=l58 lab=D}
C {lab_pin.sym} 1060 50 0 1 {name=l59 lab=GD}
C {lab_pin.sym} 1060 20 0 1 {name=l60 lab=VG}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 20 0 0 {name=MDPB l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -10 0 1 {name=l61 lab=VG}
C {lab_pin.sym} 1140 20 0 0 {name=l62 lab=a2}
C {lab_pin.sym} 1180 50 0 1 {name=l63 lab=GD}
C {lab_pin.sym} 1180 20 0 1 {name=l64 lab=VG}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 140 0 0 {name=MDNA l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 110 0 1 {name=l65 lab=GD}
C {lab_pin.sym} 1020 140 0 0 {name=l66 lab=a2}
C {lab_pin.sym} 1060 170 0 1 {name=l67 lab=dstack}
C {lab_pin.sym} 1060 140 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 240 0 0 {name=MDNB l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 210 0 1 {name=l69 lab=dstack}
C {lab_pin.sym} 1020 240 0 0 {name=l70 lab=D}
C {lab_pin.sym} 1060 270 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1060 240 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 140 0 0 {name=CW1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1300 110 0 1 {name=l73 lab=db}
C {lab_pin.sym} 1300 170 0 1 {name=l74 lab=VSS}
T {estimated wire load} 1300 200 0 0 0.2 0.2 {}
