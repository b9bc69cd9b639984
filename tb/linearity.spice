* haald linearity: the 256 codes through haald_core, each held until it reaches its DC point

.include ../spice/haald_core.spice
.include fixture.spice

.include supplies.spice
.include optran.spice

.include codes_gray.spice

xdut vdd 0 iref iout ioutb b0 b1 b2 b3 b4 b5 b6 b7 haald_core

* replica ladder units of the drawn geometry (8 fingers of 9.75 um) at VG, source and drain
* on a bus, for the kit model's vth: no unit's source sits above its bus, so these two set
* the smallest overdrive of the 33
bgate replica_gate 0 v = v(xdut.vg)
bout replica_out 0 v = v(xdut.outbus)
bdump replica_dump 0 v = v(xdut.dumpbus)
xreplicaout replica_out replica_gate replica_out 0 sg13_lv_nmos w=78u l=1.95u ng=8 m=1
xreplicadump replica_dump replica_gate replica_dump 0 sg13_lv_nmos w=78u l=1.95u ng=8 m=1

* trapezoidal integration: with Gear the bandgap's PNP stops the run with "timestep too
* small" at a slot edge at ss_cold, ss_hot and ff_hot; every slot still ends at DC. xmu 0.3
* (0.5 is plain trapezoidal) damps the ringing after each edge, which took a run at tt from
* 27270 to 25667 time points, and moved no code by more than 0.024 LSB
.option method=trap xmu=0.3

.control
set num_threads=1
save i(vmref) @n.xreplicaout.nsg13_lv_nmos[vgs] @n.xreplicaout.nsg13_lv_nmos[vth] @n.xreplicadump.nsg13_lv_nmos[vgs] @n.xreplicadump.nsg13_lv_nmos[vth]
save @n.xdut.xopen.xmirror.xmout1.nsg13_lv_nmos[ids] @n.xdut.xopen.xmirror.xmout2.nsg13_lv_nmos[ids] @n.xdut.xopen.xmirror.xmout3.nsg13_lv_nmos[ids] @n.xdut.xopen.xmirror.xmout4.nsg13_lv_nmos[ids]
save @n.xdut.xopen.xmirror.xmout5.nsg13_lv_nmos[ids] @n.xdut.xopen.xmirror.xmout6.nsg13_lv_nmos[ids] @n.xdut.xopen.xmirror.xmout7.nsg13_lv_nmos[ids] @n.xdut.xopen.xmirror.xmout8.nsg13_lv_nmos[ids]
save i(vmeas) i(vmdump) v(b0s) v(b1s) v(b2s) v(b3s) v(b4s) v(b5s) v(b6s) v(b7s) v(xdut.outbus) v(xdut.dumpbus) v(xdut.xopen.n1) v(xdut.vg)
op
let iout_op_code0 = i(vmeas)
tran 1u 2560u 0 2u
let overdrive_out = @n.xreplicaout.nsg13_lv_nmos[vgs] - @n.xreplicaout.nsg13_lv_nmos[vth]
let overdrive_dump = @n.xreplicadump.nsg13_lv_nmos[vgs] - @n.xreplicadump.nsg13_lv_nmos[vth]
let mirror_out = @n.xdut.xopen.xmirror.xmout1.nsg13_lv_nmos[ids] + @n.xdut.xopen.xmirror.xmout2.nsg13_lv_nmos[ids] + @n.xdut.xopen.xmirror.xmout3.nsg13_lv_nmos[ids] + @n.xdut.xopen.xmirror.xmout4.nsg13_lv_nmos[ids] + @n.xdut.xopen.xmirror.xmout5.nsg13_lv_nmos[ids] + @n.xdut.xopen.xmirror.xmout6.nsg13_lv_nmos[ids] + @n.xdut.xopen.xmirror.xmout7.nsg13_lv_nmos[ids] + @n.xdut.xopen.xmirror.xmout8.nsg13_lv_nmos[ids]
let mirror_error = 100 * (mirror_out / (8 * i(vmref)) - 1)
linearize i(vmeas) i(vmdump) v(b0s) v(b1s) v(b2s) v(b3s) v(b4s) v(b5s) v(b6s) v(b7s) v(xdut.outbus) v(xdut.dumpbus) v(xdut.xopen.n1) v(xdut.vg) overdrive_out overdrive_dump mirror_error

* the code of each slot, read back from the bit levels
let supply = v(b7s)[2555]
let code = floor(v(b0s) / supply + 0.5) + 2 * floor(v(b1s) / supply + 0.5) + 4 * floor(v(b2s) / supply + 0.5) + 8 * floor(v(b3s) / supply + 0.5) + 16 * floor(v(b4s) / supply + 0.5) + 32 * floor(v(b5s) / supply + 0.5) + 64 * floor(v(b6s) / supply + 0.5) + 128 * floor(v(b7s) / supply + 0.5)
let vl = v(xdut.outbus) - v(xdut.xopen.n1)

echo "# code output_current_A" > linearity_sweep.txt
let slot = 0
while slot < 256
  let point = 10 * slot + 9
  let number = code[point]
  let value = i(vmeas)[point]
  echo "$&number $&value" >> linearity_sweep.txt
  if number = 255
    let full = point
  end
  let slot = slot + 1
end

* slot 0 holds code 0, so its end must equal the operating point
let slot0_minus_op_na = 1e9 * (i(vmeas)[9] - op1.iout_op_code0)
let vn1_code0 = v(xdut.xopen.n1)[9]
let vl_code0 = vl[9]
let vg_code0 = v(xdut.vg)[9]
let iout_code0_ua = 1e6 * i(vmeas)[9]
let vn1_code255 = v(xdut.xopen.n1)[full]
let vl_code255 = vl[full]
let vg_code255 = v(xdut.vg)[full]
let vbus_diff_code255_mv = 1e3 * (v(xdut.outbus)[full] - v(xdut.dumpbus)[full])
let iout_code255_ua = 1e6 * i(vmeas)[full]
let idump_code255_ua = 1e6 * i(vmdump)[full]
print slot0_minus_op_na vn1_code0 vn1_code255 vl_code0 vl_code255 vg_code0 vg_code255
let vbus_diff_code0_mv = 1e3 * (v(xdut.outbus)[9] - v(xdut.dumpbus)[9])
print vbus_diff_code0_mv vbus_diff_code255_mv iout_code0_ua iout_code255_ua idump_code255_ua

* smallest overdrive of the ladder units, codes 0 and 255
let overdrive_code0_v = overdrive_out[9]
if overdrive_dump[9] < overdrive_code0_v
  let overdrive_code0_v = overdrive_dump[9]
end
let overdrive_code255_v = overdrive_out[full]
if overdrive_dump[full] < overdrive_code255_v
  let overdrive_code255_v = overdrive_dump[full]
end
let overdrive_min_v = overdrive_code0_v
if overdrive_code255_v < overdrive_min_v
  let overdrive_min_v = overdrive_code255_v
end
print overdrive_code0_v overdrive_code255_v overdrive_min_v

* mirror ratio, I(N1) against 8 I(IREF)
let mirror_error_code0_pct = mirror_error[9]
let mirror_error_code255_pct = mirror_error[full]
let mirror_error_pct = abs(mirror_error_code0_pct)
if abs(mirror_error_code255_pct) > mirror_error_pct
  let mirror_error_pct = abs(mirror_error_code255_pct)
end
print mirror_error_code0_pct mirror_error_code255_pct mirror_error_pct
.endc
.end
