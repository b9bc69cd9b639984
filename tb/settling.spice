* haald settling: full-scale code steps through the register, each code held 10 us

.include ../spice/haald.spice
.include fixture.spice

.include supplies.spice
.include optran.spice

* codes 0, 255, 0, 255, 127, 128, 0 and 1 clocked at 12 us and every 10 us after, each D change
* 0.5 us ahead of its edge. The first hold was 30 us while ngspice's transient operating point
* stopped after 10 us, before the start-up timer; the fallback now runs 40 us (tb/optran.spice),
* and 12 us of code 0 remain before the first edge
vd0 data0 0 pwl(0 0 11.5u 0 11.5001u {vdd} 21.5u {vdd} 21.5001u 0 31.5u 0 31.5001u {vdd}
+ 51.5u {vdd} 51.5001u 0 71.5u 0 71.5001u {vdd})
vdmiddle data_middle 0 pwl(0 0 11.5u 0 11.5001u {vdd} 21.5u {vdd} 21.5001u 0 31.5u 0 31.5001u {vdd}
+ 51.5u {vdd} 51.5001u 0)
vd7 data7 0 pwl(0 0 11.5u 0 11.5001u {vdd} 21.5u {vdd} 21.5001u 0 31.5u 0 31.5001u {vdd}
+ 41.5u {vdd} 41.5001u 0 51.5u 0 51.5001u {vdd} 61.5u {vdd} 61.5001u 0)
vclk clock 0 pwl(0 0 12u 0 12.0001u {vdd} 12.5u {vdd} 12.5001u 0 22u 0 22.0001u {vdd} 22.5u {vdd} 22.5001u 0
+ 32u 0 32.0001u {vdd} 32.5u {vdd} 32.5001u 0 42u 0 42.0001u {vdd} 42.5u {vdd} 42.5001u 0
+ 52u 0 52.0001u {vdd} 52.5u {vdd} 52.5001u 0 62u 0 62.0001u {vdd} 62.5u {vdd} 62.5001u 0
+ 72u 0 72.0001u {vdd} 72.5u {vdd} 72.5001u 0)
vrst reset 0 pwl(0 0 0.5u 0 0.5001u {vdd})
rclk clock clk 200
rrst reset rst_n 200
rd0 data0 d0 200
rd1 data_middle d1 200
rd2 data_middle d2 200
rd3 data_middle d3 200
rd4 data_middle d4 200
rd5 data_middle d5 200
rd6 data_middle d6 200
rd7 data7 d7 200

xdut vdd 0 iref iout ioutb d0 d1 d2 d3 d4 d5 d6 d7 clk rst_n haald

.control
set num_threads=1
save i(vmeas) i(vmdump) v(xdut.xcore.outbus) v(xdut.xcore.dumpbus) v(xdut.xcore.xopen.n1) v(xdut.xcore.vg)
save v(xdut.xcore.xopen.xregout.gate) v(xdut.xcore.xopen.xregdump.gate) v(xdut.xcore.xopen.xmirror.gf)
op
let iout_dc_code0 = i(vmeas)
tran 0.1n 82u 0 5n
let iout = i(vmeas)
let vg = v(xdut.xcore.vg)

* each step is judged against the mean of the last microsecond of its hold
let bus_sum = iout + i(vmdump)
let gate_out = v(xdut.xcore.xopen.xregout.gate)
let gate_dump = v(xdut.xcore.xopen.xregdump.gate)
let busdiff = v(xdut.xcore.outbus) - v(xdut.xcore.dumpbus)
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
meas tran dump_gate_before avg gate_dump from = 11.8u to = 12u
meas tran dump_gate_after avg gate_dump from = 20u to = 21u
let dump_gate_share = (gate_dump - dump_gate_before) / (dump_gate_after - dump_gate_before)
meas tran dump_gate_t10 when dump_gate_share = 0.1 cross = 1 from = 12u to = 21u
meas tran dump_gate_t90 when dump_gate_share = 0.9 cross = 1 from = 12u to = 21u
let dump_gate_slew_v_per_us = 0.8 * abs(dump_gate_after - dump_gate_before) / (dump_gate_t90 - dump_gate_t10) * 1e-6
meas tran busdiff_at100 find busdiff at = 12.1u
meas tran busdiff_at150 find busdiff at = 12.15u
meas tran busdiff_at200 find busdiff at = 12.2u
let busdiff_100ns_mv = 1e3 * busdiff_at100
let busdiff_150ns_mv = 1e3 * busdiff_at150
let busdiff_200ns_mv = 1e3 * busdiff_at200
meas tran mirror_gate_final avg mirror_gate from = 20u to = 21u
let mirror_gate_error = abs(mirror_gate - mirror_gate_final)
meas tran mirror_gate_peak max mirror_gate_error from = 12u to = 21u
let mirror_gate_excursion_mv = mirror_gate_peak * 1e3
print gate_slew_v_per_us dump_gate_slew_v_per_us n1_dip_area_mv_us mirror_gate_excursion_mv
print busdiff_100ns_mv busdiff_150ns_mv busdiff_200ns_mv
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
meas tran dump_gate_before avg gate_dump from = 21.8u to = 22u
meas tran dump_gate_after avg gate_dump from = 30u to = 31u
let dump_gate_share = (gate_dump - dump_gate_before) / (dump_gate_after - dump_gate_before)
meas tran dump_gate_t10 when dump_gate_share = 0.1 cross = 1 from = 22u to = 31u
meas tran dump_gate_t90 when dump_gate_share = 0.9 cross = 1 from = 22u to = 31u
let dump_gate_slew_v_per_us = 0.8 * abs(dump_gate_after - dump_gate_before) / (dump_gate_t90 - dump_gate_t10) * 1e-6
meas tran busdiff_at100 find busdiff at = 22.1u
meas tran busdiff_at150 find busdiff at = 22.15u
meas tran busdiff_at200 find busdiff at = 22.2u
let busdiff_100ns_mv = 1e3 * busdiff_at100
let busdiff_150ns_mv = 1e3 * busdiff_at150
let busdiff_200ns_mv = 1e3 * busdiff_at200
meas tran mirror_gate_final avg mirror_gate from = 30u to = 31u
let mirror_gate_error = abs(mirror_gate - mirror_gate_final)
meas tran mirror_gate_peak max mirror_gate_error from = 22u to = 31u
let mirror_gate_excursion_mv = mirror_gate_peak * 1e3
print gate_slew_v_per_us dump_gate_slew_v_per_us n1_dip_area_mv_us mirror_gate_excursion_mv
print busdiff_100ns_mv busdiff_150ns_mv busdiff_200ns_mv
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
meas tran dump_gate_before avg gate_dump from = 31.8u to = 32u
meas tran dump_gate_after avg gate_dump from = 40u to = 41u
let dump_gate_share = (gate_dump - dump_gate_before) / (dump_gate_after - dump_gate_before)
meas tran dump_gate_t10 when dump_gate_share = 0.1 cross = 1 from = 32u to = 41u
meas tran dump_gate_t90 when dump_gate_share = 0.9 cross = 1 from = 32u to = 41u
let dump_gate_slew_v_per_us = 0.8 * abs(dump_gate_after - dump_gate_before) / (dump_gate_t90 - dump_gate_t10) * 1e-6
meas tran busdiff_at100 find busdiff at = 32.1u
meas tran busdiff_at150 find busdiff at = 32.15u
meas tran busdiff_at200 find busdiff at = 32.2u
let busdiff_100ns_mv = 1e3 * busdiff_at100
let busdiff_150ns_mv = 1e3 * busdiff_at150
let busdiff_200ns_mv = 1e3 * busdiff_at200
meas tran mirror_gate_final avg mirror_gate from = 40u to = 41u
let mirror_gate_error = abs(mirror_gate - mirror_gate_final)
meas tran mirror_gate_peak max mirror_gate_error from = 32u to = 41u
let mirror_gate_excursion_mv = mirror_gate_peak * 1e3
print gate_slew_v_per_us dump_gate_slew_v_per_us n1_dip_area_mv_us mirror_gate_excursion_mv
print busdiff_100ns_mv busdiff_150ns_mv busdiff_200ns_mv
print settle_ns vg_droop_mv vg_recovery_ns n1_min outbus_min dump_min_ua bus_sum_min_ua

* the single steps print settle times of their own names, because the settling row reads
* every settle_ns

* code 127 to 128 at 52 us
meas tran final_code128 avg i(vmeas) from = 61u to = 62u
let error_code128 = abs(iout - final_code128)
meas tran last_code128 when error_code128 = 1e-6 cross = last from = 52u to = 61u
let settle_code128_ns = (last_code128 - 52e-6) * 1e9
meas tran busdiff_at100 find busdiff at = 52.1u
meas tran busdiff_at150 find busdiff at = 52.15u
meas tran busdiff_at200 find busdiff at = 52.2u
let busdiff_100ns_mv = 1e3 * busdiff_at100
let busdiff_150ns_mv = 1e3 * busdiff_at150
let busdiff_200ns_mv = 1e3 * busdiff_at200
print settle_code128_ns
print busdiff_100ns_mv busdiff_150ns_mv busdiff_200ns_mv

* code 0 to 1 at 72 us
meas tran final_code1 avg i(vmeas) from = 81u to = 82u
let error_code1 = abs(iout - final_code1)
meas tran last_code1 when error_code1 = 1e-6 cross = last from = 72u to = 81u
let settle_code1_ns = (last_code1 - 72e-6) * 1e9
meas tran busdiff_at100 find busdiff at = 72.1u
meas tran busdiff_at150 find busdiff at = 72.15u
meas tran busdiff_at200 find busdiff at = 72.2u
let busdiff_100ns_mv = 1e3 * busdiff_at100
let busdiff_150ns_mv = 1e3 * busdiff_at150
let busdiff_200ns_mv = 1e3 * busdiff_at200
print settle_code1_ns
print busdiff_100ns_mv busdiff_150ns_mv busdiff_200ns_mv

meas tran iout_hold_code0 avg i(vmeas) from = 31u to = 32u
let code0_hold_minus_dc_ua = (iout_hold_code0 - op1.iout_dc_code0) * 1e6
print code0_hold_minus_dc_ua
.endc
.end
