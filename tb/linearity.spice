* haald linearity: the 256 codes through haald_core, each held until it reaches its DC point

.include ../spice/haald_core.spice
.include fixture.spice

vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vddl vddl 0 {vdd}
vddb vddb 0 {vdd}

.include codes_gray.spice

xdut vdd 0 iref iout ioutb b0 b1 b2 b3 b4 b5 b6 b7 haald_core

* trapezoidal integration: with Gear the bandgap's PNP stops the run with "timestep too
* small" at a slot edge at ss_cold, ss_hot and ff_hot; every slot still ends at DC
.option method=trap

.control
set num_threads=1
save i(vmeas) i(vmdump) v(b0s) v(b1s) v(b2s) v(b3s) v(b4s) v(b5s) v(b6s) v(b7s) v(xdut.outbus) v(xdut.dumpbus) v(xdut.xopen.n1) v(xdut.vg)
op
let iout_op_code0 = i(vmeas)
tran 1u 5120u 0 2u
linearize i(vmeas) i(vmdump) v(b0s) v(b1s) v(b2s) v(b3s) v(b4s) v(b5s) v(b6s) v(b7s) v(xdut.outbus) v(xdut.dumpbus) v(xdut.xopen.n1) v(xdut.vg)

* the code of each slot, read back from the bit levels
let supply = v(b7s)[5115]
let code = floor(v(b0s) / supply + 0.5) + 2 * floor(v(b1s) / supply + 0.5) + 4 * floor(v(b2s) / supply + 0.5) + 8 * floor(v(b3s) / supply + 0.5) + 16 * floor(v(b4s) / supply + 0.5) + 32 * floor(v(b5s) / supply + 0.5) + 64 * floor(v(b6s) / supply + 0.5) + 128 * floor(v(b7s) / supply + 0.5)
let vl = v(xdut.outbus) - v(xdut.xopen.n1)

echo "# code output_current_A" > linearity_sweep.txt
let slot = 0
while slot < 256
  let point = 20 * slot + 19
  let number = code[point]
  let value = i(vmeas)[point]
  echo "$&number $&value" >> linearity_sweep.txt
  if number = 255
    let full = point
  end
  let slot = slot + 1
end

* slot 0 holds code 0, so its end must equal the operating point
let slot0_minus_op_na = 1e9 * (i(vmeas)[19] - op1.iout_op_code0)
let vn1_code0 = v(xdut.xopen.n1)[19]
let vl_code0 = vl[19]
let vg_code0 = v(xdut.vg)[19]
let iout_code0_ua = 1e6 * i(vmeas)[19]
let vn1_code255 = v(xdut.xopen.n1)[full]
let vl_code255 = vl[full]
let vg_code255 = v(xdut.vg)[full]
let vbus_diff_code255_mv = 1e3 * (v(xdut.outbus)[full] - v(xdut.dumpbus)[full])
let iout_code255_ua = 1e6 * i(vmeas)[full]
let idump_code255_ua = 1e6 * i(vmdump)[full]
print slot0_minus_op_na vn1_code0 vn1_code255 vl_code0 vl_code255 vg_code0 vg_code255
print vbus_diff_code255_mv iout_code0_ua iout_code255_ua idump_code255_ua
.endc
.end
