v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -560 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -560 -170 0 0 {name=p2 lab=VSS}
C {iopin.sym} -560 -140 0 0 {name=p3 lab=IREF}
C {ipin.sym} -560 -125 0 0 {name=p6 lab=ISENSE}
C {iopin.sym} -560 -110 0 0 {name=p4 lab=N1}
C {iopin.sym} -560 -80 0 0 {name=p5 lab=IB}
T {input unit} -420 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 300 0 0 {name=MIN l=2u w=40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 270 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} -420 300 0 0 {name=l2 lab=gin}
C {lab_pin.sym} -380 330 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -380 300 0 1 {name=l4 lab=VSS}
T {W/L = 20 (40/2 um) at 64 uA gives vgs - vth of 0.14 to 0.18 V, so at V(N1) every unit runs below saturation and the drain servo keeps input and outputs at one Vds} -420 360 0 0 0.2 0.2 {}
T {L = 2 um keeps the output conductance low at 0.125 V} -420 380 0 0 0.2 0.2 {}
T {eight output units, each equal to the input unit} -200 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 300 0 0 {name=MOUT1 l=2u w=40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -160 270 0 1 {name=l11 lab=N1}
C {lab_pin.sym} -200 300 0 0 {name=l12 lab=gf}
C {lab_pin.sym} -160 330 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} -160 300 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 300 0 0 {name=MOUT2 l=2u w=40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 270 0 1 {name=l21 lab=N1}
C {lab_pin.sym} -100 300 0 0 {name=l22 lab=gf}
C {lab_pin.sym} -60 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} -60 300 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 300 0 0 {name=MOUT3 l=2u w=40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 270 0 1 {name=l31 lab=N1}
C {lab_pin.sym} 0 300 0 0 {name=l32 lab=gf}
C {lab_pin.sym} 40 330 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 40 300 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 300 0 0 {name=MOUT4 l=2u w=40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 270 0 1 {name=l41 lab=N1}
C {lab_pin.sym} 100 300 0 0 {name=l42 lab=gf}
C {lab_pin.sym} 140 330 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 140 300 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 300 0 0 {name=MOUT5 l=2u w=40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 270 0 1 {name=l51 lab=N1}
C {lab_pin.sym} 200 300 0 0 {name=l52 lab=gf}
C {lab_pin.sym} 240 330 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 240 300 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 300 0 0 {name=MOUT6 l=2u w=40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 270 0 1 {name=l61 lab=N1}
C {lab_pin.sym} 300 300 0 0 {name=l62 lab=gf}
C {lab_pin.sym} 340 330 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 340 300 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 300 0 0 {name=MOUT7 l=2u w=40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 270 0 1 {name=l71 lab=N1}
C {lab_pin.sym} 400 300 0 0 {name=l72 lab=gf}
C {lab_pin.sym} 440 330 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 440 300 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 300 0 0 {name=MOUT8 l=2u w=40u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 270 0 1 {name=l81 lab=N1}
C {lab_pin.sym} 500 300 0 0 {name=l82 lab=gf}
C {lab_pin.sym} 540 330 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 540 300 0 1 {name=l84 lab=VSS}
T {gate filter, 80 kohm and 10 pF plus the output gates, pole below 100 kHz} -200 40 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -120 120 1 0 {name=RF w=0.5e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -150 120 0 0 {name=l101 lab=gin}
C {lab_pin.sym} -90 120 0 1 {name=l102 lab=gf}
C {sg13g2_pr/cap_cmim.sym} 0 120 0 0 {name=CF model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 90 0 1 {name=l103 lab=gf}
C {lab_pin.sym} 0 150 0 1 {name=l104 lab=VSS}
T {drain servo: holds the input drain (the IREF pin, sensed on ISENSE) at V(N1), so input and outputs see one Vds; PMOS pair since both inputs sit near 0.125 V} -420 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -280 0 0 {name=MB l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -310 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} -420 -280 0 0 {name=l112 lab=IB}
C {lab_pin.sym} -380 -250 0 1 {name=l113 lab=IB}
C {lab_pin.sym} -380 -280 0 1 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 -280 0 0 {name=MTAIL l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -230 -310 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} -270 -280 0 0 {name=l122 lab=IB}
C {lab_pin.sym} -230 -250 0 1 {name=l123 lab=tail}
C {lab_pin.sym} -230 -280 0 1 {name=l124 lab=VDD}
T {tail equal to the 5 uA bias} -250 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -180 0 0 {name=MP1 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -210 0 1 {name=l131 lab=tail}
C {lab_pin.sym} -120 -180 0 0 {name=l132 lab=ISENSE}
C {lab_pin.sym} -80 -150 0 1 {name=l133 lab=mir}
C {lab_pin.sym} -80 -180 0 1 {name=l134 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -180 0 0 {name=MP2 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -210 0 1 {name=l141 lab=tail}
C {lab_pin.sym} 40 -180 0 0 {name=l142 lab=n1f}
C {lab_pin.sym} 80 -150 0 1 {name=l143 lab=gin}
C {lab_pin.sym} 80 -180 0 1 {name=l144 lab=tail}
T {long pair for a low gm, so the loop crosses near 3 MHz} 100 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -60 0 0 {name=MN1 l=2u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -90 0 1 {name=l151 lab=mir}
C {lab_pin.sym} -120 -60 0 0 {name=l152 lab=mir}
C {lab_pin.sym} -80 -30 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} -80 -60 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -60 0 0 {name=MN2 l=2u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -90 0 1 {name=l161 lab=gin}
C {lab_pin.sym} 40 -60 0 0 {name=l162 lab=mir}
C {lab_pin.sym} 80 -30 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 80 -60 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -60 0 0 {name=CC model=cap_cmim w=140e-6 l=140e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -90 0 1 {name=l171 lab=gin}
C {lab_pin.sym} 200 -30 0 1 {name=l172 lab=VSS}
T {dominant pole, well below the pin's own pole near 8 MHz} 220 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 120 0 0 {name=CW1 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 360 90 0 1 {name=l181 lab=N1}
C {lab_pin.sym} 360 150 0 1 {name=l182 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 420 120 0 0 {name=CW2 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 420 90 0 1 {name=l183 lab=gf}
C {lab_pin.sym} 420 150 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 120 0 0 {name=CW3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 480 90 0 1 {name=l185 lab=gin}
C {lab_pin.sym} 480 150 0 1 {name=l186 lab=VSS}
T {estimated wire loads} 360 40 0 0 0.25 0.25 {}
T {N1 reaches the servo through a 2 us filter, so a code step's dip on N1 does not move the mirror gate} 200 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 200 -260 0 0 {name=RS w=0.5e-6 l=385e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -290 0 1 {name=l191 lab=N1}
C {lab_pin.sym} 200 -230 0 1 {name=l192 lab=n1f}
C {sg13g2_pr/cap_cmim.sym} 300 -260 0 0 {name=CS model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -290 0 1 {name=l193 lab=n1f}
C {lab_pin.sym} 300 -230 0 1 {name=l194 lab=VSS}
