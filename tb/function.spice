* haald function: whole DAC from power-up, reset, then codes 0, 128 and 255 through the register

.include ../spice/haald.spice
.include fixture.spice
.include optran.spice

* every supply ramps from 0 V in 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
vddr vddr 0 pwl(0 0 10u {vdd})
vddl vddl 0 pwl(0 0 10u {vdd})
vddb vddb 0 pwl(0 0 10u {vdd})

* reset released at 30 us, codes 0, 128 and 255 clocked at 32, 36 and 40 us
vd7 data7 0 pwl(0 0 35u 0 35.0001u {vdd})
vd6 data6 0 pwl(0 0 39u 0 39.0001u {vdd})
vclk clock 0 pwl(0 0 32u 0 32.0001u {vdd} 32.5u {vdd} 32.5001u 0 36u 0 36.0001u {vdd} 36.5u {vdd} 36.5001u 0
+ 40u 0 40.0001u {vdd} 40.5u {vdd} 40.5001u 0)
vrst reset 0 pwl(0 0 30u 0 30.0001u {vdd})
rclk clock clk 200
rrst reset rst_n 200
rd7 data7 d7 200
rd6 data6 d6 200
rd5 data6 d5 200
rd4 data6 d4 200
rd3 data6 d3 200
rd2 data6 d2 200
rd1 data6 d1 200
rd0 data6 d0 200

xdut vdd 0 iref iout ioutb d0 d1 d2 d3 d4 d5 d6 d7 clk rst_n haald

.control
set num_threads=1
save i(vmeas) i(vmref) v(iref) i(vmdump)
tran 0.1n 50u 0 10n
meas tran iout_code0 avg i(vmeas) from = 35u to = 36u
meas tran iout_code128 avg i(vmeas) from = 39u to = 40u
meas tran iout_code255 avg i(vmeas) from = 49u to = 50u
meas tran iref_pin avg i(vmref) from = 49u to = 50u
meas tran iref_volts avg v(iref) from = 49u to = 50u
meas tran idump_code255 avg i(vmdump) from = 49u to = 50u
let fs_ua = 1e6 * iout_code255
let code0_ua = 1e6 * iout_code0
let code128_ua = 1e6 * iout_code128
let iref_pin_ua = 1e6 * iref_pin
let idump_code255_ua = 1e6 * idump_code255
print fs_ua code0_ua code128_ua iref_pin_ua iref_volts idump_code255_ua
.endc
.end
