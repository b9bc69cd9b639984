haald_bias supply dependence of VG, VBUSREF and the sinks
.option method=gear reltol=1e-4

* 1.08 V after power-up, then 1.32 V
vsup vsup 0 pwl(0 0 10u 1.08 40u 1.08 45u 1.32)
rsup vsup vdd 1
x1 vdd 0 vg vbusref outbus dumpbus ibo ibd ibm vg nxg nxg haald_bias
cladder vg 0 58p
cota vbusref 0 50f
vout outbus 0 0.2
vdump dumpbus 0 0.2
vibo ibo 0 0.7
vibd ibd 0 0.7
vibm ibm 0 0.7

.control
save vg vbusref vout#branch vdump#branch vibo#branch
tran 20n 80u 0 20n
meas tran vglo avg v(vg) from=36u to=40u
meas tran vghi avg v(vg) from=76u to=80u
meas tran vblo avg v(vbusref) from=36u to=40u
meas tran vbhi avg v(vbusref) from=76u to=80u
meas tran iolo avg vout#branch from=36u to=40u
meas tran iohi avg vout#branch from=76u to=80u
meas tran idlo avg vdump#branch from=36u to=40u
meas tran idhi avg vdump#branch from=76u to=80u
meas tran iblo avg vibo#branch from=36u to=40u
meas tran ibhi avg vibo#branch from=76u to=80u
let vg_shift_mv = (vghi - vglo) * 1e3
let vbusref_shift_mv = (vbhi - vblo) * 1e3
let outbus_shift_pct = (iohi / iolo - 1) * 100
let dumpbus_shift_pct = (idhi / idlo - 1) * 100
let ibo_shift_pct = (ibhi / iblo - 1) * 100
echo "vg_shift_mv = $&vg_shift_mv"
echo "vbusref_shift_mv = $&vbusref_shift_mv"
echo "outbus_shift_pct = $&outbus_shift_pct"
echo "dumpbus_shift_pct = $&dumpbus_shift_pct"
echo "ibo_shift_pct = $&ibo_shift_pct"
.endc
.end
