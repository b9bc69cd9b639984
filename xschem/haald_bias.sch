v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VSS}
C {opin.sym} -400 60 0 0 {name=p3 lab=VG}
C {opin.sym} -400 90 0 0 {name=p4 lab=VBUSREF}
C {iopin.sym} -400 120 0 0 {name=p5 lab=OUTBUS}
C {iopin.sym} -400 150 0 0 {name=p6 lab=DUMPBUS}
C {iopin.sym} -400 180 0 0 {name=p7 lab=IBO}
C {iopin.sym} -400 210 0 0 {name=p8 lab=IBD}
C {iopin.sym} -400 240 0 0 {name=p9 lab=IBM}
C {ipin.sym} -400 270 0 0 {name=p10 lab=VGSENSE}
C {iopin.sym} -400 300 0 0 {name=p11 lab=NXG}
C {ipin.sym} -400 330 0 0 {name=p12 lab=OGATE}
T {VGSENSE, NXG and OGATE split the servo and buffer loops for the loop bench; haald_core joins VGSENSE to VG and NXG to OGATE} -400 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=na}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {one current unit, long for output resistance} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MP2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=nb}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=RA w=0.5u l=1176u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 1 {name=l9 lab=na}
C {lab_pin.sym} 640 30 0 1 {name=l10 lab=VSS}
T {RA sets the branch current, about 2 uA} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=RB w=0.5u l=1141u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 1 {name=l11 lab=nb}
C {lab_pin.sym} 960 30 0 1 {name=l12 lab=VSS}
T {3 % short so that the diode-off state is not an equilibrium} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=RC w=0.5u l=113u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=nb}
C {lab_pin.sym} 1280 30 0 1 {name=l14 lab=nc}
T {RA/RC times ln 8 cancels the diode slope} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 1600 0 0 0 {name=Q1 model=pnpMPA w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l15 lab=na}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 1620 30 0 1 {name=l15c lab=VSS}
T {diode-connected vertical PNP, the kit's bandgap device} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 1920 0 0 0 {name=Q20 model=pnpMPA w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l17 lab=nc}
C {lab_pin.sym} 1900 0 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1940 30 0 1 {name=l17c lab=VSS}
T {eight PNPs for ln 8} 1960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 2240 0 0 0 {name=Q21 model=pnpMPA w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 1 {name=l19 lab=nc}
C {lab_pin.sym} 2220 0 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 2260 30 0 1 {name=l19c lab=VSS}
C {sg13g2_pr/pnpMPA.sym} 0 220 0 0 {name=Q22 model=pnpMPA w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l21 lab=nc}
C {lab_pin.sym} -20 220 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l21c lab=VSS}
C {sg13g2_pr/pnpMPA.sym} 320 220 0 0 {name=Q23 model=pnpMPA w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 190 0 1 {name=l23 lab=nc}
C {lab_pin.sym} 300 220 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 340 250 0 1 {name=l23c lab=VSS}
C {sg13g2_pr/pnpMPA.sym} 640 220 0 0 {name=Q24 model=pnpMPA w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 660 190 0 1 {name=l25 lab=nc}
C {lab_pin.sym} 620 220 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 660 250 0 1 {name=l25c lab=VSS}
C {sg13g2_pr/pnpMPA.sym} 960 220 0 0 {name=Q25 model=pnpMPA w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 980 190 0 1 {name=l27 lab=nc}
C {lab_pin.sym} 940 220 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 980 250 0 1 {name=l27c lab=VSS}
C {sg13g2_pr/pnpMPA.sym} 1280 220 0 0 {name=Q26 model=pnpMPA w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 190 0 1 {name=l29 lab=nc}
C {lab_pin.sym} 1260 220 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 1300 250 0 1 {name=l29c lab=VSS}
C {sg13g2_pr/pnpMPA.sym} 1600 220 0 0 {name=Q27 model=pnpMPA w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 190 0 1 {name=l31 lab=nc}
C {lab_pin.sym} 1580 220 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 1620 250 0 1 {name=l31c lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 220 0 0 {name=MNA l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 190 0 1 {name=l33 lab=pg}
C {lab_pin.sym} 1900 220 0 0 {name=l34 lab=na}
C {lab_pin.sym} 1940 250 0 1 {name=l35 lab=ntail}
C {lab_pin.sym} 1940 220 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 220 0 0 {name=MNB l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 190 0 1 {name=l37 lab=od}
C {lab_pin.sym} 2220 220 0 0 {name=l38 lab=nb}
C {lab_pin.sym} 2260 250 0 1 {name=l39 lab=ntail}
C {lab_pin.sym} 2260 220 0 1 {name=l40 lab=VSS}
T {B on the diode side keeps the core loop negative} 2280 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MPLA l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -20 440 0 0 {name=l42 lab=od}
C {lab_pin.sym} 20 470 0 1 {name=l43 lab=pg}
C {lab_pin.sym} 20 440 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 440 0 0 {name=MPLB l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 410 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 300 440 0 0 {name=l46 lab=od}
C {lab_pin.sym} 340 470 0 1 {name=l47 lab=od}
C {lab_pin.sym} 340 440 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 440 0 0 {name=MNT l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 410 0 1 {name=l49 lab=ntail}
C {lab_pin.sym} 620 440 0 0 {name=l50 lab=nbn}
C {lab_pin.sym} 660 470 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 660 440 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 440 0 0 {name=CPG model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 960 410 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 960 470 0 1 {name=l54 lab=pg}
T {dominant pole of the core loop} 1000 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 440 0 0 {name=MPS l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 410 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1260 440 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 1300 470 0 1 {name=l57 lab=su}
C {lab_pin.sym} 1300 440 0 1 {name=l58 lab=VDD}
T {weak pull-up, tens of nA} 1320 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 440 0 0 {name=MNK l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 410 0 1 {name=l59 lab=su}
C {lab_pin.sym} 1580 440 0 0 {name=l60 lab=na}
C {lab_pin.sym} 1620 470 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1620 440 0 1 {name=l62 lab=VSS}
T {turns the start-up off once the diode conducts} 1640 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 440 0 0 {name=MNS l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 410 0 1 {name=l63 lab=pg}
C {lab_pin.sym} 1900 440 0 0 {name=l64 lab=su}
C {lab_pin.sym} 1940 470 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 1940 440 0 1 {name=l66 lab=VSS}
T {pulls pg low while no current flows} 1960 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 440 0 0 {name=MP3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 410 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 2220 440 0 0 {name=l68 lab=pg}
C {lab_pin.sym} 2260 470 0 1 {name=l69 lab=nbn}
C {lab_pin.sym} 2260 440 0 1 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MND l=2u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l71 lab=nbn}
C {lab_pin.sym} -20 660 0 0 {name=l72 lab=nbn}
C {lab_pin.sym} 20 690 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 20 660 0 1 {name=l74 lab=VSS}
T {two sink units, 1 uA each} 40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 660 0 0 {name=RNB w=0.5u l=200u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 630 0 1 {name=l75 lab=nbn}
C {lab_pin.sym} 320 690 0 1 {name=l76 lab=nbf}
T {with CNB, keeps supply ripple off the sinks} 360 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 660 0 0 {name=CNB model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
C {lab_pin.sym} 640 630 0 1 {name=l77 lab=nbf}
C {lab_pin.sym} 640 690 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 660 0 0 {name=MP4 l=2u w=2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 630 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 940 660 0 0 {name=l80 lab=pg}
C {lab_pin.sym} 980 690 0 1 {name=l81 lab=vr}
C {lab_pin.sym} 980 660 0 1 {name=l82 lab=VDD}
T {five units, 10 uA} 1000 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 660 0 0 {name=RR w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 630 0 1 {name=l83 lab=vr}
C {lab_pin.sym} 1280 690 0 1 {name=l84 lab=VSS}
T {0.2 V from 10 uA, low impedance for the fast charge} 1320 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 660 0 0 {name=RF w=0.5u l=980u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 630 0 1 {name=l85 lab=vr}
C {lab_pin.sym} 1600 690 0 1 {name=l86 lab=VBUSREF}
T {with CF, pole near 10 kHz} 1640 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 660 0 0 {name=CF model=cap_cmim w=163u l=163u m=1 spiceprefix=X}
C {lab_pin.sym} 1920 630 0 1 {name=l87 lab=VBUSREF}
C {lab_pin.sym} 1920 690 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 660 0 0 {name=MSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 630 0 1 {name=l89 lab=vr}
C {lab_pin.sym} 2220 660 0 0 {name=l90 lab=fc}
C {lab_pin.sym} 2260 690 0 1 {name=l91 lab=VBUSREF}
C {lab_pin.sym} 2260 660 0 1 {name=l92 lab=VSS}
T {fast-charge switch, closed during start-up} 2280 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MPT l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} -20 880 0 0 {name=l94 lab=pg}
C {lab_pin.sym} 20 910 0 1 {name=l95 lab=tm}
C {lab_pin.sym} 20 880 0 1 {name=l96 lab=VDD}
T {timer current, about 1/16 unit} 40 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 880 0 0 {name=CT model=cap_cmim w=51u l=51u m=1 spiceprefix=X}
C {lab_pin.sym} 320 850 0 1 {name=l97 lab=tm}
C {lab_pin.sym} 320 910 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 880 0 0 {name=MPI1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 850 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 620 880 0 0 {name=l100 lab=tm}
C {lab_pin.sym} 660 910 0 1 {name=l101 lab=fc1}
C {lab_pin.sym} 660 880 0 1 {name=l102 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 880 0 0 {name=MNI1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 850 0 1 {name=l103 lab=fc1}
C {lab_pin.sym} 940 880 0 0 {name=l104 lab=tm}
C {lab_pin.sym} 980 910 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 980 880 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 880 0 0 {name=MPI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 850 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1260 880 0 0 {name=l108 lab=fc1}
C {lab_pin.sym} 1300 910 0 1 {name=l109 lab=fc2}
C {lab_pin.sym} 1300 880 0 1 {name=l110 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 880 0 0 {name=MNI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 850 0 1 {name=l111 lab=fc2}
C {lab_pin.sym} 1580 880 0 0 {name=l112 lab=fc1}
C {lab_pin.sym} 1620 910 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 1620 880 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 880 0 0 {name=MPI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 850 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 1900 880 0 0 {name=l116 lab=fc2}
C {lab_pin.sym} 1940 910 0 1 {name=l117 lab=fc}
C {lab_pin.sym} 1940 880 0 1 {name=l118 lab=VDD}
T {three stages give a sharp release} 1960 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 880 0 0 {name=MNI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 850 0 1 {name=l119 lab=fc}
C {lab_pin.sym} 2220 880 0 0 {name=l120 lab=fc2}
C {lab_pin.sym} 2260 910 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 2260 880 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MP5 l=2u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} -20 1100 0 0 {name=l124 lab=pg}
C {lab_pin.sym} 20 1130 0 1 {name=l125 lab=nd1}
C {lab_pin.sym} 20 1100 0 1 {name=l126 lab=VDD}
T {16 uA, the replica drop is near 50 mV} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1100 0 0 {name=MREP l=1.95u w=4.875u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1070 0 1 {name=l127 lab=nd1}
C {lab_pin.sym} 300 1100 0 0 {name=l128 lab=VGSENSE}
C {lab_pin.sym} 340 1130 0 1 {name=l129 lab=ns}
C {lab_pin.sym} 340 1100 0 1 {name=l130 lab=VSS}
T {1/16 of a ladder unit, same L} 360 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1100 0 0 {name=MP6 l=2u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1070 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 620 1100 0 0 {name=l132 lab=pg}
C {lab_pin.sym} 660 1130 0 1 {name=l133 lab=nd2}
C {lab_pin.sym} 660 1100 0 1 {name=l134 lab=VDD}
C {sg13g2_pr/rppd.sym} 960 1100 0 0 {name=RREF w=0.5u l=34.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1070 0 1 {name=l135 lab=nd2}
C {lab_pin.sym} 960 1130 0 1 {name=l136 lab=ns}
T {sets the replica drop; with the PTAT share of its current, V_L is 71 mV at ss, -20 C and 91 mV at ss, 95 C} 1000 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 1100 0 0 {name=RS w=0.5u l=12.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 1070 0 1 {name=l137 lab=ns}
C {lab_pin.sym} 1280 1130 0 1 {name=l138 lab=VSS}
T {replica source near 0.14 V} 1320 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1100 0 0 {name=MP7 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 1580 1100 0 0 {name=l140 lab=pg}
C {lab_pin.sym} 1620 1130 0 1 {name=l141 lab=nst}
C {lab_pin.sym} 1620 1100 0 1 {name=l142 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1100 0 0 {name=MPA l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1070 0 1 {name=l143 lab=nst}
C {lab_pin.sym} 1900 1100 0 0 {name=l144 lab=nd2}
C {lab_pin.sym} 1940 1130 0 1 {name=l145 lab=o1d}
C {lab_pin.sym} 1940 1100 0 1 {name=l146 lab=nst}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1100 0 0 {name=MPB l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1070 0 1 {name=l147 lab=nst}
C {lab_pin.sym} 2220 1100 0 0 {name=l148 lab=nd1}
C {lab_pin.sym} 2260 1130 0 1 {name=l149 lab=o1}
C {lab_pin.sym} 2260 1100 0 1 {name=l150 lab=nst}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=MNLA l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l151 lab=o1d}
C {lab_pin.sym} -20 1320 0 0 {name=l152 lab=o1d}
C {lab_pin.sym} 20 1350 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 20 1320 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1320 0 0 {name=MNLB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1290 0 1 {name=l155 lab=o1}
C {lab_pin.sym} 300 1320 0 0 {name=l156 lab=o1d}
C {lab_pin.sym} 340 1350 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 340 1320 0 1 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1320 0 0 {name=MNC l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1290 0 1 {name=l159 lab=vin}
C {lab_pin.sym} 620 1320 0 0 {name=l160 lab=o1}
C {lab_pin.sym} 660 1350 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 660 1320 0 1 {name=l162 lab=VSS}
T {twice the load for no systematic offset} 680 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1320 0 0 {name=MP8 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1290 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 940 1320 0 0 {name=l164 lab=pg}
C {lab_pin.sym} 980 1350 0 1 {name=l165 lab=vin}
C {lab_pin.sym} 980 1320 0 1 {name=l166 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1280 1320 0 0 {name=CC model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1290 0 1 {name=l167 lab=vin}
C {lab_pin.sym} 1280 1350 0 1 {name=l168 lab=ncz}
T {Miller capacitor, servo crossover near 120 kHz} 1320 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1320 0 0 {name=MCL l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1290 0 1 {name=l169 lab=vin}
C {lab_pin.sym} 1580 1320 0 0 {name=l170 lab=VSS}
C {lab_pin.sym} 1620 1350 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 1620 1320 0 1 {name=l172 lab=VDD}
T {limits vin at start-up so that VG does not wind up to VDD} 1640 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 1320 0 0 {name=RZ w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 1290 0 1 {name=l173 lab=ncz}
C {lab_pin.sym} 1920 1350 0 1 {name=l174 lab=o1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1320 0 0 {name=MF l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1290 0 1 {name=l175 lab=VG}
C {lab_pin.sym} 2220 1320 0 0 {name=l176 lab=vin}
C {lab_pin.sym} 2260 1350 0 1 {name=l177 lab=nx}
C {lab_pin.sym} 2260 1320 0 1 {name=l178 lab=VG}
T {sensing device of the flipped follower; 8 um keeps its gate, the servo output, at 0.13 V or more, where MNC still has gain} 2280 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=MNX l=2u w=4u ng=1 m=30 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l179 lab=nx}
C {lab_pin.sym} -20 1540 0 0 {name=l180 lab=nbf}
C {lab_pin.sym} 20 1570 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 20 1540 0 1 {name=l182 lab=VSS}
T {30 uA: the follower's gm sets the buffer's crossover, 6 to 9 MHz} 40 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1540 0 0 {name=MCG l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1510 0 1 {name=l183 lab=nxg}
C {lab_pin.sym} 300 1540 0 0 {name=l184 lab=nvb}
C {lab_pin.sym} 340 1570 0 1 {name=l185 lab=nx}
C {lab_pin.sym} 340 1540 0 1 {name=l186 lab=VSS}
T {folds the follower current up to the output gate} 360 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1540 0 0 {name=RXG w=0.5u l=120u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1510 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 640 1570 0 1 {name=l188 lab=nxg}
T {low gain at nxg keeps its pole above crossover} 680 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1540 0 0 {name=MPO l=0.13u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1510 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 940 1540 0 0 {name=l190 lab=OGATE}
C {lab_pin.sym} 980 1570 0 1 {name=l191 lab=VG}
C {lab_pin.sym} 980 1540 0 1 {name=l192 lab=VDD}
T {still sources milliamps into VG; half the first width keeps the nxg pole clear of the faster loop} 1000 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1540 0 0 {name=MNBL l=2u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1510 0 1 {name=l193 lab=VG}
C {lab_pin.sym} 1260 1540 0 0 {name=l194 lab=nbf}
C {lab_pin.sym} 1300 1570 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 1300 1540 0 1 {name=l196 lab=VSS}
T {bleed raises the output stage transconductance} 1320 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1540 0 0 {name=MP9 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1510 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 1580 1540 0 0 {name=l198 lab=pg}
C {lab_pin.sym} 1620 1570 0 1 {name=l199 lab=nvb}
C {lab_pin.sym} 1620 1540 0 1 {name=l200 lab=VDD}
C {sg13g2_pr/rppd.sym} 1920 1540 0 0 {name=RVB w=0.5u l=196u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 1510 0 1 {name=l201 lab=nvb}
C {lab_pin.sym} 1920 1570 0 1 {name=l202 lab=nvd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1540 0 0 {name=MNV l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1510 0 1 {name=l203 lab=nvd}
C {lab_pin.sym} 2220 1540 0 0 {name=l204 lab=nvd}
C {lab_pin.sym} 2260 1570 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 2260 1540 0 1 {name=l206 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1760 0 0 {name=CVB model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1730 0 1 {name=l207 lab=nvb}
C {lab_pin.sym} 0 1790 0 1 {name=l208 lab=VSS}
T {keeps supply ripple off the folding gate} 40 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 1760 0 0 {name=CVG model=cap_cmim w=230u l=230u m=1 spiceprefix=X}
C {lab_pin.sym} 320 1730 0 1 {name=l209 lab=VG}
C {lab_pin.sym} 320 1790 0 1 {name=l210 lab=VSS}
T {80 pF with the ladder gates holds a full-scale step's droop to 30 to 65 mV} 360 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1760 0 0 {name=MNO l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1730 0 1 {name=l211 lab=OUTBUS}
C {lab_pin.sym} 620 1760 0 0 {name=l212 lab=nbf}
C {lab_pin.sym} 660 1790 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 660 1760 0 1 {name=l214 lab=VSS}
T {1 uA keep-alive} 680 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1760 0 0 {name=MNDB l=2u w=4u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1730 0 1 {name=l215 lab=DUMPBUS}
C {lab_pin.sym} 940 1760 0 0 {name=l216 lab=nbf}
C {lab_pin.sym} 980 1790 0 1 {name=l217 lab=VSS}
C {lab_pin.sym} 980 1760 0 1 {name=l218 lab=VSS}
T {64 uA keep-alive} 1000 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1760 0 0 {name=MNIO l=2u w=3.17u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1730 0 1 {name=l219 lab=IBO}
C {lab_pin.sym} 1260 1760 0 0 {name=l220 lab=nbf}
C {lab_pin.sym} 1300 1790 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 1300 1760 0 1 {name=l222 lab=VSS}
T {narrower than the unit, the pin sits near 0.7 V} 1320 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1760 0 0 {name=MNID l=2u w=3.17u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1730 0 1 {name=l223 lab=IBD}
C {lab_pin.sym} 1580 1760 0 0 {name=l224 lab=nbf}
C {lab_pin.sym} 1620 1790 0 1 {name=l225 lab=VSS}
C {lab_pin.sym} 1620 1760 0 1 {name=l226 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1760 0 0 {name=MNIM l=2u w=3.17u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1730 0 1 {name=l227 lab=IBM}
C {lab_pin.sym} 1900 1760 0 0 {name=l228 lab=nbf}
C {lab_pin.sym} 1940 1790 0 1 {name=l229 lab=VSS}
C {lab_pin.sym} 1940 1760 0 1 {name=l230 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2240 1760 0 0 {name=CW1 model=cparasitic C=200f spiceprefix=X}
C {lab_pin.sym} 2240 1730 0 1 {name=l231 lab=VG}
C {lab_pin.sym} 2240 1790 0 1 {name=l232 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 1980 0 0 {name=CW2 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 0 1950 0 1 {name=l233 lab=VBUSREF}
C {lab_pin.sym} 0 2010 0 1 {name=l234 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 1980 0 0 {name=CW3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 320 1950 0 1 {name=l235 lab=nbn}
C {lab_pin.sym} 320 2010 0 1 {name=l236 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 1980 0 0 {name=CW4 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 640 1950 0 1 {name=l237 lab=pg}
C {lab_pin.sym} 640 2010 0 1 {name=l238 lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 2000 0 0 {name=RBR w=1e-6 l=36e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1970 0 1 {name=l301 lab=OUTBUS}
C {lab_pin.sym} 1200 2030 0 1 {name=l302 lab=DUMPBUS}
T {10 kohm bus bridge: damps the output loop at code 0, where no leg loads OUTBUS. 1 kohm cut the loop gain at code 0 thirtyfold, so the output crept for 300 ns after a step to code 0} 1240 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2000 0 0 {name=CVIN model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1970 0 1 {name=l303 lab=vin}
C {lab_pin.sym} 1500 2030 0 1 {name=l304 lab=VSS}
T {5 pF holds the follower gate against VSS, so less supply ripple reaches VG} 1540 1990 0 0 0.2 0.2 {}
T {PTAT share of the reference: MPE copies Vbe1/RA into RE, and 1.5 times that is taken from two core units, so RREF carries mostly the core's PTAT current and V_L rises with temperature} 0 2180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2260 0 0 {name=MNE1 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2230 0 1 {name=l401 lab=oe1}
C {lab_pin.sym} -20 2260 0 0 {name=l402 lab=na}
C {lab_pin.sym} 20 2290 0 1 {name=l403 lab=te}
C {lab_pin.sym} 20 2260 0 1 {name=l404 lab=VSS}
T {long pair, low gm: with CE the loop crosses below 1 MHz} 40 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2260 0 0 {name=MNE2 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2230 0 1 {name=l405 lab=oe2}
C {lab_pin.sym} 300 2260 0 0 {name=l406 lab=ne}
C {lab_pin.sym} 340 2290 0 1 {name=l407 lab=te}
C {lab_pin.sym} 340 2260 0 1 {name=l408 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2260 0 0 {name=MPE1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2230 0 1 {name=l409 lab=VDD}
C {lab_pin.sym} 620 2260 0 0 {name=l410 lab=oe2}
C {lab_pin.sym} 660 2290 0 1 {name=l411 lab=oe1}
C {lab_pin.sym} 660 2260 0 1 {name=l412 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2260 0 0 {name=MPE2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2230 0 1 {name=l413 lab=VDD}
C {lab_pin.sym} 940 2260 0 0 {name=l414 lab=oe2}
C {lab_pin.sym} 980 2290 0 1 {name=l415 lab=oe2}
C {lab_pin.sym} 980 2260 0 1 {name=l416 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2260 0 0 {name=MNET l=2u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2230 0 1 {name=l417 lab=te}
C {lab_pin.sym} 1260 2260 0 0 {name=l418 lab=nbf}
C {lab_pin.sym} 1300 2290 0 1 {name=l419 lab=VSS}
C {lab_pin.sym} 1300 2260 0 1 {name=l420 lab=VSS}
T {2 uA tail} 1320 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2260 0 0 {name=MPE l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2230 0 1 {name=l421 lab=VDD}
C {lab_pin.sym} 1580 2260 0 0 {name=l422 lab=oe1}
C {lab_pin.sym} 1620 2290 0 1 {name=l423 lab=ne}
C {lab_pin.sym} 1620 2260 0 1 {name=l424 lab=VDD}
T {forces ne to V(na)} 1640 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 2260 0 0 {name=RE w=0.5u l=1176u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 2230 0 1 {name=l425 lab=ne}
C {lab_pin.sym} 1920 2290 0 1 {name=l426 lab=VSS}
T {equal to RA, so MPE carries Vbe1/RA} 1960 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2240 2260 0 0 {name=CE model=cap_cmim w=80u l=80u m=1 spiceprefix=X}
C {lab_pin.sym} 2240 2230 0 1 {name=l427 lab=VDD}
C {lab_pin.sym} 2240 2290 0 1 {name=l428 lab=oe1}
T {dominant pole, 71 to 80 degrees of margin over the corners} 2280 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2480 0 0 {name=MPEC l=4u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2450 0 1 {name=l429 lab=VDD}
C {lab_pin.sym} -20 2480 0 0 {name=l430 lab=oe1}
C {lab_pin.sym} 20 2510 0 1 {name=l431 lab=nsk}
C {lab_pin.sym} 20 2480 0 1 {name=l432 lab=VDD}
T {1.5 Vbe1/RA} 40 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2480 0 0 {name=MNSK l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2450 0 1 {name=l433 lab=nsk}
C {lab_pin.sym} 300 2480 0 0 {name=l434 lab=nsk}
C {lab_pin.sym} 340 2510 0 1 {name=l435 lab=VSS}
C {lab_pin.sym} 340 2480 0 1 {name=l436 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2480 0 0 {name=MNSB l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2450 0 1 {name=l437 lab=nd2}
C {lab_pin.sym} 620 2480 0 0 {name=l438 lab=nsk}
C {lab_pin.sym} 660 2510 0 1 {name=l439 lab=VSS}
C {lab_pin.sym} 660 2480 0 1 {name=l440 lab=VSS}
T {takes it from the reference branch; saturated at 0.18 V} 680 2520 0 0 0.2 0.2 {}
T {class-AB sink: once VG must come down faster than the follower's 30 uA allows, OGATE rises toward VDD and turns MPO off; a small follower copies that rise onto the gate of an NMOS at VG through CAB, so OGATE itself carries almost no extra load} 0 2620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=MSF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l501 lab=VDD}
C {lab_pin.sym} -20 2700 0 0 {name=l502 lab=OGATE}
C {lab_pin.sym} 20 2730 0 1 {name=l503 lab=nsf}
C {lab_pin.sym} 20 2700 0 1 {name=l504 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2700 0 0 {name=MNSF l=2u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2670 0 1 {name=l505 lab=nsf}
C {lab_pin.sym} 300 2700 0 0 {name=l506 lab=nbf}
C {lab_pin.sym} 340 2730 0 1 {name=l507 lab=VSS}
C {lab_pin.sym} 340 2700 0 1 {name=l508 lab=VSS}
T {2 uA} 360 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 2700 0 0 {name=CAB model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 2670 0 1 {name=l509 lab=nsf}
C {lab_pin.sym} 640 2730 0 1 {name=l510 lab=nab}
C {sg13g2_pr/rppd.sym} 960 2700 0 0 {name=RAB w=0.5u l=1920u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 2670 0 1 {name=l511 lab=nbf}
C {lab_pin.sym} 960 2730 0 1 {name=l512 lab=nab}
T {1 Mohm holds the sink gate at the 1 uA bias, corner near 500 kHz} 1000 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2700 0 0 {name=MNAB l=0.5u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2670 0 1 {name=l513 lab=VG}
C {lab_pin.sym} 1260 2700 0 0 {name=l514 lab=nab}
C {lab_pin.sym} 1300 2730 0 1 {name=l515 lab=VSS}
C {lab_pin.sym} 1300 2700 0 1 {name=l516 lab=VSS}
T {4 to 10 uA at rest, over 100 uA for 0.2 V more on its gate} 1320 2740 0 0 0.2 0.2 {}
