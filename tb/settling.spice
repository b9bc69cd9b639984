* haald settling: full-scale code steps through the register, each code held 10 us

.include ../spice/haald.spice
.include fixture.spice

.include supplies.spice
.include optran.spice

* codes 0, 255, 0, 255 clocked at 12, 22 and 32 us, each D change 0.5 us ahead of its edge. The
* first hold was 30 us while ngspice's transient operating point stopped after 10 us, before the
* start-up timer; the fallback now runs 40 us (tb/optran.spice), and 12 us of code 0 remain
* before the first edge
vd data 0 pwl(0 0 11.5u 0 11.5001u {vdd} 21.5u {vdd} 21.5001u 0 31.5u 0 31.5001u {vdd})
vclk clock 0 pwl(0 0 12u 0 12.0001u {vdd} 12.5u {vdd} 12.5001u 0 22u 0 22.0001u {vdd} 22.5u {vdd} 22.5001u 0
+ 32u 0 32.0001u {vdd} 32.5u {vdd} 32.5001u 0)
vrst reset 0 pwl(0 0 0.5u 0 0.5001u {vdd})
rclk clock clk 200
rrst reset rst_n 200
rd0 data d0 200
rd1 data d1 200
rd2 data d2 200
rd3 data d3 200
rd4 data d4 200
rd5 data d5 200
rd6 data d6 200
rd7 data d7 200

xdut vdd 0 iref iout ioutb d0 d1 d2 d3 d4 d5 d6 d7 clk rst_n haald

.control
set num_threads=1
save i(vmeas) i(vmdump) v(xdut.xcore.outbus) v(xdut.xcore.dumpbus) v(xdut.xcore.xopen.n1) v(xdut.xcore.vg)
save v(xdut.xcore.xopen.xregout.gate) v(xdut.xcore.xopen.xmirror.gf)
op
let iout_dc_code0 = i(vmeas)
tran 0.1n 42u 0 5n
let iout = i(vmeas)
let vg = v(xdut.xcore.vg)

* each step is judged against the mean of the last microsecond of its hold
let bus_sum = iout + i(vmdump)
let gate_out = v(xdut.xcore.xopen.xregout.gate)
let mirror_gate = v(xdut.xcore.xopen.xmirror.gf)
let n1 = v(xdut.xcore.xopen.n1)

* step at 12 us
meas tran final avg i(vmeas) from = 21u to = 22u
let error = abs(iout - final)
meas tran last_out when error = 1e-6 cross = last from = 12u to = 21u
let settle_ns = (last_out - 12e-6) * 1e9
meas tran vg_before avg vg from = 11.8u to = 12u
meas tran vg_low min vg from = 12u to = 13u
let vg_droop_mv = (vg_before - vg_low) * 1e3
let vg_error = abs(vg - vg_before)
meas tran vg_back when vg_error = 2.5e-3 cross = last from = 12u to = 21u
let vg_recovery_ns = (vg_back - 12e-6) * 1e9
meas tran n1_min min v(xdut.xcore.xopen.n1) from = 12u to = 13u
meas tran outbus_min min v(xdut.xcore.outbus) from = 12u to = 13u
meas tran dump_min min i(vmdump) from = 12u to = 13u
meas tran bus_sum_min min bus_sum from = 12u to = 13u
let dump_min_ua = dump_min * 1e6
let bus_sum_min_ua = bus_sum_min * 1e6
meas tran n1_before avg n1 from = 11.8u to = 12u
let n1_below = n1_before - n1
let n1_dip = (n1_below + abs(n1_below)) / 2
meas tran n1_dip_integral integ n1_dip from = 12u to = 13u
let n1_dip_area_mv_us = n1_dip_integral * 1e9
meas tran gate_before avg gate_out from = 11.8u to = 12u
meas tran gate_after avg gate_out from = 20u to = 21u
let gate_share = (gate_out - gate_before) / (gate_after - gate_before)
meas tran gate_t10 when gate_share = 0.1 cross = 1 from = 12u to = 21u
meas tran gate_t90 when gate_share = 0.9 cross = 1 from = 12u to = 21u
let gate_slew_v_per_us = 0.8 * abs(gate_after - gate_before) / (gate_t90 - gate_t10) * 1e-6
meas tran mirror_gate_final avg mirror_gate from = 20u to = 21u
let mirror_gate_error = abs(mirror_gate - mirror_gate_final)
meas tran mirror_gate_peak max mirror_gate_error from = 12u to = 21u
let mirror_gate_excursion_mv = mirror_gate_peak * 1e3
print gate_slew_v_per_us n1_dip_area_mv_us mirror_gate_excursion_mv
print settle_ns vg_droop_mv vg_recovery_ns n1_min outbus_min dump_min_ua bus_sum_min_ua

* step at 22 us
meas tran final avg i(vmeas) from = 31u to = 32u
let error = abs(iout - final)
meas tran last_out when error = 1e-6 cross = last from = 22u to = 31u
let settle_ns = (last_out - 22e-6) * 1e9
meas tran vg_before avg vg from = 21.8u to = 22u
meas tran vg_low min vg from = 22u to = 23u
let vg_droop_mv = (vg_before - vg_low) * 1e3
let vg_error = abs(vg - vg_before)
meas tran vg_back when vg_error = 2.5e-3 cross = last from = 22u to = 31u
let vg_recovery_ns = (vg_back - 22e-6) * 1e9
meas tran n1_min min v(xdut.xcore.xopen.n1) from = 22u to = 23u
meas tran outbus_min min v(xdut.xcore.outbus) from = 22u to = 23u
meas tran dump_min min i(vmdump) from = 22u to = 23u
meas tran bus_sum_min min bus_sum from = 22u to = 23u
let dump_min_ua = dump_min * 1e6
let bus_sum_min_ua = bus_sum_min * 1e6
meas tran n1_before avg n1 from = 21.8u to = 22u
let n1_below = n1_before - n1
let n1_dip = (n1_below + abs(n1_below)) / 2
meas tran n1_dip_integral integ n1_dip from = 22u to = 23u
let n1_dip_area_mv_us = n1_dip_integral * 1e9
meas tran gate_before avg gate_out from = 21.8u to = 22u
meas tran gate_after avg gate_out from = 30u to = 31u
let gate_share = (gate_out - gate_before) / (gate_after - gate_before)
meas tran gate_t10 when gate_share = 0.1 cross = 1 from = 22u to = 31u
meas tran gate_t90 when gate_share = 0.9 cross = 1 from = 22u to = 31u
let gate_slew_v_per_us = 0.8 * abs(gate_after - gate_before) / (gate_t90 - gate_t10) * 1e-6
meas tran mirror_gate_final avg mirror_gate from = 30u to = 31u
let mirror_gate_error = abs(mirror_gate - mirror_gate_final)
meas tran mirror_gate_peak max mirror_gate_error from = 22u to = 31u
let mirror_gate_excursion_mv = mirror_gate_peak * 1e3
print gate_slew_v_per_us n1_dip_area_mv_us mirror_gate_excursion_mv
print settle_ns vg_droop_mv vg_recovery_ns n1_min outbus_min dump_min_ua bus_sum_min_ua

* step at 32 us
meas tran final avg i(vmeas) from = 41u to = 42u
let error = abs(iout - final)
meas tran last_out when error = 1e-6 cross = last from = 32u to = 41u
let settle_ns = (last_out - 32e-6) * 1e9
meas tran vg_before avg vg from = 31.8u to = 32u
meas tran vg_low min vg from = 32u to = 33u
let vg_droop_mv = (vg_before - vg_low) * 1e3
let vg_error = abs(vg - vg_before)
meas tran vg_back when vg_error = 2.5e-3 cross = last from = 32u to = 41u
let vg_recovery_ns = (vg_back - 32e-6) * 1e9
meas tran n1_min min v(xdut.xcore.xopen.n1) from = 32u to = 33u
meas tran outbus_min min v(xdut.xcore.outbus) from = 32u to = 33u
meas tran dump_min min i(vmdump) from = 32u to = 33u
meas tran bus_sum_min min bus_sum from = 32u to = 33u
let dump_min_ua = dump_min * 1e6
let bus_sum_min_ua = bus_sum_min * 1e6
meas tran n1_before avg n1 from = 31.8u to = 32u
let n1_below = n1_before - n1
let n1_dip = (n1_below + abs(n1_below)) / 2
meas tran n1_dip_integral integ n1_dip from = 32u to = 33u
let n1_dip_area_mv_us = n1_dip_integral * 1e9
meas tran gate_before avg gate_out from = 31.8u to = 32u
meas tran gate_after avg gate_out from = 40u to = 41u
let gate_share = (gate_out - gate_before) / (gate_after - gate_before)
meas tran gate_t10 when gate_share = 0.1 cross = 1 from = 32u to = 41u
meas tran gate_t90 when gate_share = 0.9 cross = 1 from = 32u to = 41u
let gate_slew_v_per_us = 0.8 * abs(gate_after - gate_before) / (gate_t90 - gate_t10) * 1e-6
meas tran mirror_gate_final avg mirror_gate from = 40u to = 41u
let mirror_gate_error = abs(mirror_gate - mirror_gate_final)
meas tran mirror_gate_peak max mirror_gate_error from = 32u to = 41u
let mirror_gate_excursion_mv = mirror_gate_peak * 1e3
print gate_slew_v_per_us n1_dip_area_mv_us mirror_gate_excursion_mv
print settle_ns vg_droop_mv vg_recovery_ns n1_min outbus_min dump_min_ua bus_sum_min_ua

meas tran iout_hold_code0 avg i(vmeas) from = 31u to = 32u
let code0_hold_minus_dc_ua = (iout_hold_code0 - op1.iout_dc_code0) * 1e6
print code0_hold_minus_dc_ua
.endc
.end
