* haald supply: current from VDD and IOUTB less the output current, at code 128

.include ../spice/haald_core.spice
.include fixture.spice

.include supplies.spice
.include optran.spice

vcode code 0 128
.include code_bits.spice

xdut vdd 0 iref iout ioutb b0 b1 b2 b3 b4 b5 b6 b7 haald_core

.control
set num_threads=1
tran 2n 3u
meas tran ivdd avg i(vdd) from = 2u to = 3u
meas tran ioutb avg i(vmdump) from = 2u to = 3u
meas tran iout avg i(vmeas) from = 2u to = 3u
let idd_ma = 1e3 * (-ivdd + ioutb - iout)
let ivdd_ua = -1e6 * ivdd
let ioutb_ua = 1e6 * ioutb
let iout_ua = 1e6 * iout
print idd_ma ivdd_ua ioutb_ua iout_ua
.endc
.end
