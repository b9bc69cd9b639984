* haald model step: code 0 to 255 at 5 us and back at 15 us

.include ../../spice/haald_core.spice
.include ../fixture.spice

.include ../supplies.spice
.include ../optran.spice

vcode code 0 pwl(0 0 5u 0 5.0001u 255 15u 255 15.0001u 0)
.include ../code_bits.spice

xdut vdd 0 iref iout ioutb b0 b1 b2 b3 b4 b5 b6 b7 haald_core

.control
set num_threads=1
save i(vmeas)
tran 0.1n 25u 0 5n
let iout = i(vmeas)

* the waveform, for the datasheet's figure of the full-scale step (make plots)
wrdata step_waves.txt iout

* each step against the mean of the last microsecond of its hold, as in the settling bench
meas tran final_up avg iout from = 14u to = 15u
let error_up = abs(iout - final_up)
meas tran last_up when error_up = 1e-6 cross = last from = 5u to = 14u
meas tran final_down avg iout from = 24u to = 25u
let error_down = abs(iout - final_down)
meas tran last_down when error_down = 1e-6 cross = last from = 15u to = 24u
let settle_up_ns = (last_up - 5e-6) * 1e9
let settle_down_ns = (last_down - 15e-6) * 1e9
echo "settle_up_ns $&settle_up_ns" > step.txt
echo "settle_down_ns $&settle_down_ns" >> step.txt
echo "final_up_A $&final_up" >> step.txt
echo "final_down_A $&final_down" >> step.txt
.endc
.end
