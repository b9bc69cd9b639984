regcas step: bus recovery and gate slew for 255 to 0 and 0 to 255 code steps

* supplies and bias
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
ib ib 0 10u
rib ib 0 100meg

* filtered bus reference
vref vr 0 0.2
rref vr vref 100k
cref vref 0 10p

xdut vdd 0 vref bus bus out ib fold fold haald_regcas

* ladder seen from the bus, current stepped 576 uA to 1 uA and back
rlad bus bh 588
vbh bh 0 0.2
cbus bus 0 5p
isink bus 0 pwl(0 576u 1u 576u 1.002u 1u 5u 1u 5.002u 576u)

* laser driver input, metered
vmeter outl out 0
xload outl outl vddl vddl sg13_lv_pmos w=200u l=0.5u ng=20
cout out 0 1p

.option method=gear reltol=1e-4
.ic v(bus)=0.2
.control
set num_threads=1
tran 0.2n 9u
let err = v(bus) - v(vref)
let icas = i(vmeter)
let g = v(xdut.gate)

* 255 to 0 at 1 us
meas tran bus_peak_down_mv max err from=1u to=5u
meas tran icas_min_ua min icas from=1u to=5u
* time the cascode spends below 0.5 uA
let below = icas lt 0.5e-6
meas tran cutoff_s integ below from=1u to=5u
meas tran t_in_down when err=0.5m fall=last from=1u to=5u
meas tran g_hi find g at=1u
meas tran g_lo find g at=4.9u
* closed-loop gate rate, 20 to 80 % of the swing
let gate_swing_v = g_hi - g_lo
let g80 = g_lo + 0.8*gate_swing_v
let g20 = g_lo + 0.2*gate_swing_v
meas tran t80d when g=$&g80 fall=1 from=1u
meas tran t20d when g=$&g20 fall=1 from=1u

* 0 to 255 at 5 us
meas tran bus_peak_up_mv min err from=5u to=9u
meas tran t_in_up when err=-0.5m rise=last from=5u to=9u
meas tran t20u when g=$&g20 rise=1 from=5u
meas tran t80u when g=$&g80 rise=1 from=5u

let bus_peak_down_mv = bus_peak_down_mv*1e3
let bus_peak_up_mv = bus_peak_up_mv*1e3
let icas_min_ua = icas_min_ua*1e6
let cutoff_ns = cutoff_s*1e9
let settle_down_ns = (t_in_down - 1.002u)*1e9
let settle_up_ns = (t_in_up - 5.002u)*1e9
let gate_rate_fall_v_us = 0.6*gate_swing_v/(t20d - t80d)*1e-6
let gate_rate_rise_v_us = 0.6*gate_swing_v/(t80u - t20u)*1e-6
print bus_peak_down_mv icas_min_ua cutoff_ns settle_down_ns gate_rate_fall_v_us
print bus_peak_up_mv settle_up_ns gate_rate_rise_v_us gate_swing_v
.endc
.end
