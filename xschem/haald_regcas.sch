v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=VREF}
C {ipin.sym} -400 -200 0 0 {name=p7 lab=SENSE}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=BUS}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=OUT}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=IB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPB l=3u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=IB}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {unit of every PMOS source, wide for low saturation voltage} 60 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MPT l=3u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 280 -400 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 320 -370 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 320 -400 0 1 {name=l8 lab=VDD}
T {tail, 40 uA} 360 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MP7 l=3u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 620 -370 0 1 {name=l11 lab=gate}
C {lab_pin.sym} 620 -400 0 1 {name=l12 lab=VDD}
T {half the tail, so MN6 matches MN3} 660 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=MPC l=3u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 880 -400 0 0 {name=l14 lab=IB}
C {lab_pin.sym} 920 -370 0 1 {name=l15 lab=vbn}
C {lab_pin.sym} 920 -400 0 1 {name=l16 lab=VDD}
T {cascode bias, 10 uA} 960 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M1 l=4u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 280 -200 0 0 {name=l18 lab=SENSE}
C {lab_pin.sym} 320 -170 0 1 {name=l19 lab=mir}
C {lab_pin.sym} 320 -200 0 1 {name=l20 lab=tail}
T {well on the tail, so VDD ripple does not reach VBUSREF through the gate} 360 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M2 l=4u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 580 -200 0 0 {name=l22 lab=VREF}
C {lab_pin.sym} 620 -170 0 1 {name=l23 lab=out1}
C {lab_pin.sym} 620 -200 0 1 {name=l24 lab=tail}
T {matched to M1} 660 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN3C l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l25 lab=mir}
C {lab_pin.sym} 280 0 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 320 30 0 1 {name=l27 lab=s3}
C {lab_pin.sym} 320 0 0 1 {name=l28 lab=VSS}
T {cascode, raises first stage gain} 360 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN4C l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l29 lab=out1}
C {lab_pin.sym} 580 0 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 620 30 0 1 {name=l31 lab=s4}
C {lab_pin.sym} 620 0 0 1 {name=l32 lab=VSS}
T {matched to MN3C} 660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MN3 l=16u w=24u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l33 lab=s3}
C {lab_pin.sym} 280 200 0 0 {name=l34 lab=mir}
C {lab_pin.sym} 320 230 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l36 lab=VSS}
T {long channel for offset, high Vgs for stack headroom} 360 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MN4 l=16u w=24u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l37 lab=s4}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=mir}
C {lab_pin.sym} 620 230 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l40 lab=VSS}
T {matched to MN3} 660 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -200 0 0 {name=RB w=0.5e-6 l=60e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -230 0 1 {name=l41 lab=vbn}
C {lab_pin.sym} 900 -170 0 1 {name=l42 lab=vbr}
T {holds the drains of MN3 and MN4 near 0.27 V} 960 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNB l=4u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l43 lab=vbr}
C {lab_pin.sym} 880 0 0 0 {name=l44 lab=vbr}
C {lab_pin.sym} 920 30 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l46 lab=VSS}
T {same density as MN3C} 960 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN6 l=8u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l47 lab=gate}
C {lab_pin.sym} 1180 0 0 0 {name=l48 lab=out1}
C {lab_pin.sym} 1220 30 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l50 lab=VSS}
T {density of MN3 at half its length, small gate load on out1} 1260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -300 0 0 {name=CC model=cap_cmim w=46e-6 l=46e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 1 {name=l51 lab=gate}
C {lab_pin.sym} 1200 -270 0 1 {name=l52 lab=cz}
T {Miller capacitor, about 3.2 pF} 1260 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -200 0 0 {name=RZ w=0.5e-6 l=30e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -230 0 1 {name=l53 lab=cz}
C {lab_pin.sym} 1200 -170 0 1 {name=l54 lab=out1}
T {left half-plane zero near the second pole} 1260 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -300 0 0 {name=CG model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -330 0 1 {name=l55 lab=gate}
C {lab_pin.sym} 1500 -270 0 1 {name=l56 lab=VSS}
T {damps the source follower against the bus capacitance} 1560 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MC l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l57 lab=OUT}
C {lab_pin.sym} 1480 0 0 0 {name=l58 lab=gate}
C {lab_pin.sym} 1520 30 0 1 {name=l59 lab=BUS}
C {lab_pin.sym} 1520 0 0 1 {name=l60 lab=VSS}
T {gate at 0.75 V for 576 uA at ss_cold, L at the minimum of 0.5 um} 1560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 -300 0 0 {name=CP1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1800 -330 0 1 {name=l61 lab=gate}
C {lab_pin.sym} 1800 -270 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 -150 0 0 {name=CP2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1800 -180 0 1 {name=l63 lab=out1}
C {lab_pin.sym} 1800 -120 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=CP3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l65 lab=mir}
C {lab_pin.sym} 1800 30 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 150 0 0 {name=CP4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1800 120 0 1 {name=l67 lab=tail}
C {lab_pin.sym} 1800 180 0 1 {name=l68 lab=VSS}
