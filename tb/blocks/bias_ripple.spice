haald_bias ripple on VG and VBUSREF for 50 mV at 1 MHz on VDD
.option method=gear reltol=1e-4

vsup vsup 0 dc {vdd} sin({vdd} 50m 1meg 0.5u)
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
save vg vbusref vout#branch vdump#branch
tran 2n 12u 0 5n
meas tran vgpp pp v(vg) from=11u to=12u
meas tran vbpp pp v(vbusref) from=11u to=12u
meas tran iopp pp vout#branch from=11u to=12u
meas tran idpp pp vdump#branch from=11u to=12u
let vg_ripple_uv = vgpp / 2 * 1e6
let vbusref_ripple_uv = vbpp / 2 * 1e6
let outbus_ripple_na = iopp / 2 * 1e9
let dumpbus_ripple_na = idpp / 2 * 1e9
echo "vg_ripple_uv = $&vg_ripple_uv"
echo "vbusref_ripple_uv = $&vbusref_ripple_uv"
echo "outbus_ripple_na = $&outbus_ripple_na"
echo "dumpbus_ripple_na = $&dumpbus_ripple_na"
.endc
.end
