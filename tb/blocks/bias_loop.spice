haald_bias loop gain of the VG servo and of the VG buffer
* Middlebrook double injection at each split pair of the cell: the servo between VG and
* the replica gate VGSENSE, the buffer between NXG and the output PMOS gate OGATE

vsup vsup 0 dc {vdd} ac 0
rsup vsup vdd 1
x1 vdd 0 vg vbusref outbus dumpbus ibo ibd ibm vgsense nxg ogate haald_bias
cladder vg 0 58p
cota vbusref 0 50f
vout outbus 0 0.2
vdump dumpbus 0 0.2
vibo ibo 0 0.7
vibd ibd 0 0.7
vibm ibm 0 0.7

vpa vgsense vg dc 0 ac 0
ipa 0 vg dc 0 ac 0
vpb ogate nxg dc 0 ac 0
ipb 0 nxg dc 0 ac 0

.control
set num_threads=1

* servo loop
alter @vpa[acmag] = 1
ac dec 40 10 1g
let tv = -v(vg) / v(vgsense)
set voltage_plot = $curplot
alter @vpa[acmag] = 0
alter @ipa[acmag] = 1
ac dec 40 10 1g
let ti = -1 - 1 / i(vpa)
let tv = {$voltage_plot}.tv
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 + cph(t) * 180 / pi
meas ac servo_loop_dc_db find tdb at=10
meas ac servo_fc when tdb=0
meas ac servo_pm_deg find tph at=servo_fc
alter @ipa[acmag] = 0

* buffer loop
alter @vpb[acmag] = 1
ac dec 40 10 1g
let tv = -v(nxg) / v(ogate)
set voltage_plot = $curplot
alter @vpb[acmag] = 0
alter @ipb[acmag] = 1
ac dec 40 10 1g
let ti = -1 - 1 / i(vpb)
let tv = {$voltage_plot}.tv
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 + cph(t) * 180 / pi
meas ac buffer_fc when tdb=0 fall=last
meas ac buffer_pm_deg find tph at=buffer_fc
alter @ipb[acmag] = 0

* bus reference filter, driven from the supply
alter @vsup[acmag] = 1
ac dec 40 10 1g
let hf = db(v(vbusref) / v(x1.vr))
meas ac vbusref_pole when hf=-3
.endc
.end
