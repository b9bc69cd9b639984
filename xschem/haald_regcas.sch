v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=VREF}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=SENSE}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=BUS}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=OUT}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=IB}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=COMP}
C {iopin.sym} -400 20 0 0 {name=p9 lab=FOLD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MPB l=4u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=IB}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=VDD}
T {IB diode, 1 uA per square} 40 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=MPA l=4u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -630 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 280 -600 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 320 -570 0 1 {name=l7 lab=vbn2}
C {lab_pin.sym} 320 -600 0 1 {name=l8 lab=VDD}
T {3 uA sink reference} 340 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -600 0 0 {name=MNB l=30u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -630 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} 580 -600 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 620 -570 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 620 -600 0 1 {name=l12 lab=VSS}
T {sink reference, same L and density as MS1} 640 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -600 0 0 {name=MNC3 l=30u w=13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -630 0 1 {name=l13 lab=vbp2}
C {lab_pin.sym} 880 -600 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 920 -570 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 920 -600 0 1 {name=l16 lab=VSS}
T {2 uA into the cascode bias} 940 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=MPCR l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 1 {name=l17 lab=rsp}
C {lab_pin.sym} 1180 -600 0 0 {name=l18 lab=vbp2}
C {lab_pin.sym} 1220 -570 0 1 {name=l19 lab=vbp2}
C {lab_pin.sym} 1220 -600 0 1 {name=l20 lab=VDD}
T {density of MP1} 1240 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -600 0 0 {name=MPA3 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1480 -600 0 0 {name=l22 lab=IB}
C {lab_pin.sym} 1520 -570 0 1 {name=l23 lab=vbn3}
C {lab_pin.sym} 1520 -600 0 1 {name=l24 lab=VDD}
T {2 uA output sink reference} 1540 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -600 0 0 {name=MN3B l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -630 0 1 {name=l25 lab=vbn3}
C {lab_pin.sym} 1780 -600 0 0 {name=l26 lab=vbn3}
C {lab_pin.sym} 1820 -570 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1820 -600 0 1 {name=l28 lab=VSS}
T {one tenth of MN2} 1840 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPT l=4u w=160u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l30 lab=IB}
C {lab_pin.sym} 20 -170 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 20 -200 0 1 {name=l32 lab=VDD}
T {37 uA tail, 4 x MPB} 40 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M1 l=3u w=300u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 280 -200 0 0 {name=l34 lab=SENSE}
C {lab_pin.sym} 320 -170 0 1 {name=l35 lab=xd}
C {lab_pin.sym} 320 -200 0 1 {name=l36 lab=tail}
T {weak inversion, well on the tail; 900 um2 for 105 uV sigma} 340 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M2 l=3u w=300u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 580 -200 0 0 {name=l38 lab=VREF}
C {lab_pin.sym} 620 -170 0 1 {name=l39 lab=FOLD}
C {lab_pin.sym} 620 -200 0 1 {name=l40 lab=tail}
T {matched to M1} 640 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MS1 l=30u w=241u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l41 lab=xd}
C {lab_pin.sym} -20 200 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 20 230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l44 lab=VSS}
T {45 uA, above the 37 uA tail so both cascodes keep current in a rising slew; L = 30 um for matching} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MS2 l=30u w=241u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l45 lab=FOLD}
C {lab_pin.sym} 280 200 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 320 230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l48 lab=VSS}
T {matched to MS1} 340 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MC1 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l49 lab=yd}
C {lab_pin.sym} 580 200 0 0 {name=l50 lab=vbn2}
C {lab_pin.sym} 620 230 0 1 {name=l51 lab=xd}
C {lab_pin.sym} 620 200 0 1 {name=l52 lab=VSS}
T {about 27 uA in weak inversion, low saturation voltage} 640 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MC2 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l53 lab=y}
C {lab_pin.sym} 880 200 0 0 {name=l54 lab=vbn2}
C {lab_pin.sym} 920 230 0 1 {name=l55 lab=FOLD}
C {lab_pin.sym} 920 200 0 1 {name=l56 lab=VSS}
T {matched to MC1} 940 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=ML1 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=l58 lab=yd}
C {lab_pin.sym} 1220 230 0 1 {name=l59 lab=pd}
C {lab_pin.sym} 1220 200 0 1 {name=l60 lab=VDD}
T {small, so the mirror pole stays above the crossover} 1240 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=ML2 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1480 200 0 0 {name=l62 lab=yd}
C {lab_pin.sym} 1520 230 0 1 {name=l63 lab=po}
C {lab_pin.sym} 1520 200 0 1 {name=l64 lab=VDD}
T {matched to ML1} 1540 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MP1 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l65 lab=pd}
C {lab_pin.sym} 1780 200 0 0 {name=l66 lab=vbp2}
C {lab_pin.sym} 1820 230 0 1 {name=l67 lab=yd}
C {lab_pin.sym} 1820 200 0 1 {name=l68 lab=VDD}
T {load cascode} 1840 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=MP2 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l69 lab=po}
C {lab_pin.sym} 2080 200 0 0 {name=l70 lab=vbp2}
C {lab_pin.sym} 2120 230 0 1 {name=l71 lab=y}
C {lab_pin.sym} 2120 200 0 1 {name=l72 lab=VDD}
T {matched to MP1} 2140 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MO l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=y}
C {lab_pin.sym} 20 630 0 1 {name=l75 lab=gate}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=VDD}
T {density of ML1, so y sits at yd} 40 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MN2 l=2u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l77 lab=gate}
C {lab_pin.sym} 280 600 0 0 {name=l78 lab=gn}
C {lab_pin.sym} 320 630 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 320 600 0 1 {name=l80 lab=VSS}
T {20 uA in weak inversion, gain down to 0.13 V} 340 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MC l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l81 lab=OUT}
C {lab_pin.sym} 580 600 0 0 {name=l82 lab=gate}
C {lab_pin.sym} 620 630 0 1 {name=l83 lab=BUS}
C {lab_pin.sym} 620 600 0 1 {name=l84 lab=VSS}
T {output cascode, L at its 0.5 um minimum} 640 640 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RA w=0.5e-6 l=120e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 1 {name=l85 lab=vbn2}
C {lab_pin.sym} 0 1030 0 1 {name=l86 lab=vbn}
T {lifts the cascode gate, 70 mV to spare on the sinks} 40 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 1000 0 0 {name=RC w=0.5e-6 l=250e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 970 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 300 1030 0 1 {name=l88 lab=rsp}
T {0.25 V across ML1} 340 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 1000 0 0 {name=CBP model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 970 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 600 1030 0 1 {name=l90 lab=vbp2}
T {bias decoupling} 640 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 1000 0 0 {name=CBN model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 970 0 1 {name=l91 lab=vbn2}
C {lab_pin.sym} 900 1030 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=CB3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 1 {name=l93 lab=vbn3}
C {lab_pin.sym} 1200 1030 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1500 1000 0 0 {name=CC model=cap_cmim w=54.8e-6 l=54.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 970 0 1 {name=l95 lab=gate}
C {lab_pin.sym} 1500 1030 0 1 {name=l96 lab=COMP}
T {4.5 pF onto the folding node through COMP, which haald_core joins to FOLD; 2 pF takes the bus loops under 20 degrees} 1540 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1000 0 0 {name=CP1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2100 970 0 1 {name=l99 lab=gate}
C {lab_pin.sym} 2100 1030 0 1 {name=l100 lab=VSS}
T {estimated wire loads} 2140 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1000 0 0 {name=CP2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2400 970 0 1 {name=l101 lab=y}
C {lab_pin.sym} 2400 1030 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2700 1000 0 0 {name=CP3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2700 970 0 1 {name=l103 lab=xd}
C {lab_pin.sym} 2700 1030 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3000 1000 0 0 {name=CP4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3000 970 0 1 {name=l105 lab=FOLD}
C {lab_pin.sym} 3000 1030 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3300 1000 0 0 {name=CP5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3300 970 0 1 {name=l107 lab=tail}
C {lab_pin.sym} 3300 1030 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2700 600 0 0 {name=CB model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 570 0 1 {name=l109 lab=y}
C {lab_pin.sym} 2700 630 0 1 {name=l110 lab=gn}
T {drives MN2 with y above about 0.2 MHz, so the gate is pulled down as hard as MO pulls it up} 2740 640 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3000 600 0 0 {name=RB w=0.5e-6 l=960e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 570 0 1 {name=l111 lab=vbn3}
C {lab_pin.sym} 3000 630 0 1 {name=l112 lab=gn}
T {0.5 Mohm, holds MN2 at its 20 uA bias at DC} 3040 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -600 0 0 {name=MSU l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -630 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 2080 -600 0 0 {name=l114 lab=xd}
C {lab_pin.sym} 2120 -570 0 1 {name=l115 lab=vbn}
C {lab_pin.sym} 2120 -600 0 1 {name=l116 lab=VSS}
T {start-up: charges the sinks' gate while xd sits near VDD; long, so its leak at ff_hot stays small} 2140 -560 0 0 0.15 0.15 {}
