* haald startup: all supplies ramp from 0 V in 10 us; time for VG and VBUSREF to stay within 1 %

.include ../spice/haald.spice
.include fixture.spice

vdd vdd 0 pwl(0 0 10u {vdd})
vddr vddr 0 pwl(0 0 10u {vdd})
vddl vddl 0 pwl(0 0 10u {vdd})
vddb vddb 0 pwl(0 0 10u {vdd})

* reset held, so the code is 0
rclk 0 clk 200
rrst 0 rst_n 200
rd0 0 d0 200
rd1 0 d1 200
rd2 0 d2 200
rd3 0 d3 200
rd4 0 d4 200
rd5 0 d5 200
rd6 0 d6 200
rd7 0 d7 200

xdut vdd 0 iref iout ioutb d0 d1 d2 d3 d4 d5 d6 d7 clk rst_n haald

.control
set num_threads=1
save v(xdut.xcore.vg) v(xdut.xcore.xopen.vbusref) i(vmeas)
tran 1n 80u 0 20n
let vg = v(xdut.xcore.vg)
let vbusref = v(xdut.xcore.xopen.vbusref)
meas tran vg_final avg vg from = 75u to = 80u
meas tran vbusref_final avg vbusref from = 75u to = 80u
let vg_error = abs(vg - vg_final) / vg_final
let vbusref_error = abs(vbusref - vbusref_final) / vbusref_final
meas tran vg_in when vg_error = 0.01 cross = last from = 0 to = 75u
meas tran vbusref_in when vbusref_error = 0.01 cross = last from = 0 to = 75u
let vg_settle_us = (vg_in - 10e-6) * 1e6
let vbusref_settle_us = (vbusref_in - 10e-6) * 1e6
* a node that is already within 1 % when the ramp ends counts as 0
let settle_us = 0
if vg_settle_us > settle_us
  let settle_us = vg_settle_us
end
if vbusref_settle_us > settle_us
  let settle_us = vbusref_settle_us
end
print settle_us vg_settle_us vbusref_settle_us vg_final vbusref_final
.endc
.end
