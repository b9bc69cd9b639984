haald_bias VG recovery after full-scale steps of the real switch drivers and ladder, with a bus dip
.option method=gear reltol=1e-4

vsup vsup 0 {vdd}
rsup vsup vdd 1
x1 vdd 0 vg vbusref outbus dumpbus ibo ibd ibm vg nxg nxg haald_bias
cota vbusref 0 50f
vibo ibo 0 0.7
vibd ibd 0 0.7
vibm ibm 0 0.7

* ladder with its drivers on VG, N1 fed 512 uA
xladder vg 0 n1 outbus dumpbus go0 go1 go2 go3 go4 go5 go6 go7 gd0 gd1 gd2 gd3 gd4 gd5 gd6 gd7 haald_ladder
xdrv0 vg 0 d go0 gd0 haald_swdrv
xdrv1 vg 0 d go1 gd1 haald_swdrv
xdrv2 vg 0 d go2 gd2 haald_swdrv
xdrv3 vg 0 d go3 gd3 haald_swdrv
xdrv4 vg 0 d go4 gd4 haald_swdrv
xdrv5 vg 0 d go5 gd5 haald_swdrv
xdrv6 vg 0 d go6 gd6 haald_swdrv
xdrv7 vg 0 d go7 gd7 haald_swdrv
in1 n1 0 512u

* both buses dip 16 mV for 50 ns after each step, N1 with them: 0.8 mV us, the dip area the
* bus loops are held to
vout outbus 0 pwl(0 0.2 1.005u 0.2 1.015u 0.184 1.055u 0.184 1.065u 0.2 3.005u 0.2 3.015u 0.184
+ 3.055u 0.184 3.065u 0.2)
vdump dumpbus 0 pwl(0 0.2 1.005u 0.2 1.015u 0.184 1.055u 0.184 1.065u 0.2 3.005u 0.2 3.015u 0.184
+ 3.055u 0.184 3.065u 0.2)

* code 0 to 255 at 1 us and back at 3 us, 100 ps edges through 200 ohm
vcode code 0 pwl(0 0 1u 0 1.0001u {vdd} 3u {vdd} 3.0001u 0)
rcode code d 200

.control
set num_threads=1
save vg v(n1)
tran 0.1n 5u 0 0.5n

* step up at 1 us
meas tran vg_before avg v(vg) from = 0.8u to = 1u
meas tran vg_low min v(vg) from = 1u to = 2.9u
let vg_error = abs(v(vg) - vg_before)
meas tran vg_back when vg_error = 2.5e-3 cross = last from = 1u to = 2.9u
meas tran vg_80ns find vg_error at = 1.08u
let up_droop_mv = (vg_before - vg_low) * 1e3
let up_recovery_ns = (vg_back - 1e-6) * 1e9
let up_error_80ns_mv = vg_80ns * 1e3
print up_droop_mv up_recovery_ns up_error_80ns_mv

* step down at 3 us
meas tran vg_before avg v(vg) from = 2.8u to = 3u
meas tran vg_low min v(vg) from = 3u to = 4.9u
let vg_error = abs(v(vg) - vg_before)
meas tran vg_back when vg_error = 2.5e-3 cross = last from = 3u to = 4.9u
meas tran vg_80ns find vg_error at = 3.08u
let down_droop_mv = (vg_before - vg_low) * 1e3
let down_recovery_ns = (vg_back - 3e-6) * 1e9
let down_error_80ns_mv = vg_80ns * 1e3
print down_droop_mv down_recovery_ns down_error_80ns_mv
.endc
.end
