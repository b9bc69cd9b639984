regcas slew: gate slew with the bus forced 100 mV either side of the reference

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

* bus forced through 10 ohm, so the loop is open and the gate swings
vbus bf 0 pwl(0 0.1 1u 0.1 1.001u 0.3 2u 0.3 2.001u 0.1)
rbus bf bus 10
cbus bus 0 5p

* laser driver input
xload out out vddl vddl sg13_lv_pmos w=200u l=0.5u ng=20
cout out 0 1p

.option method=gear reltol=1e-4
.control
set num_threads=1
tran 0.1n 3u
let g = v(xdut.gate)
meas tran gate_max_v max g from=0.5u to=1u
meas tran gate_min_v min g from=1.5u to=2u
meas tran t_fall_hi when g=0.7 fall=1 from=1u
meas tran t_fall_lo when g=0.4 fall=1 from=1u
meas tran t_rise_lo when g=0.4 rise=1 from=2u
meas tran t_rise_hi when g=0.7 rise=1 from=2u
let slew_fall_v_per_us = 0.3/(t_fall_lo - t_fall_hi)*1e-6
let slew_rise_v_per_us = 0.3/(t_rise_hi - t_rise_lo)*1e-6
print slew_rise_v_per_us slew_fall_v_per_us
.endc
.end
