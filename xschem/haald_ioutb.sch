v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -260 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -260 -70 0 0 {name=p2 lab=VSS}
C {iopin.sym} -260 -40 0 0 {name=p3 lab=IOUTB}
T {feeds the dump side when IOUTB is left open, and carries nothing while IOUTB is tied to VDD} -260 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP l=0.3u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=IOUTB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {W/L = 133 passes 576 uA with under 0.4 V across it at 1.08 V} 60 -10 0 0 0.2 0.2 {}
