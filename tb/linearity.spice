* haald linearity: DC sweep of the 256 codes through haald_core

.include ../spice/haald_core.spice
.include fixture.spice

vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vddl vddl 0 {vdd}
vddb vddb 0 {vdd}

* the code is a swept voltage, split into bit levels, so that each point starts from the last
vcode code 0 0
bb0 b0s 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bb1 b1s 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bb2 b2s 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bb3 b3s 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bb4 b4s 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bb5 b5s 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bb6 b6s 0 v = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
bb7 b7s 0 v = {vdd} * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))
rb0 b0s b0 200
rb1 b1s b1 200
rb2 b2s b2 200
rb3 b3s b3 200
rb4 b4s b4 200
rb5 b5s b5 200
rb6 b6s b6 200
rb7 b7s b7 200

xdut vdd 0 iref iout ioutb b0 b1 b2 b3 b4 b5 b6 b7 haald_core

.control
set num_threads=1
dc vcode 0 255 1
let current = i(vmeas)
let vl = v(xdut.outbus) - v(xdut.xopen.n1)
echo "# code output_current_A" > linearity_sweep.txt
let code = 0
while code < 256
  let value = current[code]
  echo "$&code $&value" >> linearity_sweep.txt
  let code = code + 1
end

let vn1_code0 = v(xdut.xopen.n1)[0]
let vn1_code255 = v(xdut.xopen.n1)[255]
let vl_code0 = vl[0]
let vl_code255 = vl[255]
let vg_code0 = v(xdut.vg)[0]
let vg_code255 = v(xdut.vg)[255]
let vbus_diff_code255_mv = 1e3 * (v(xdut.outbus)[255] - v(xdut.dumpbus)[255])
let iout_code0_ua = 1e6 * current[0]
let iout_code255_ua = 1e6 * current[255]
let idump_code255_ua = 1e6 * i(vmdump)[255]
print vn1_code0 vn1_code255 vl_code0 vl_code255 vg_code0 vg_code255
print vbus_diff_code255_mv iout_code0_ua iout_code255_ua idump_code255_ua
.endc
.end
