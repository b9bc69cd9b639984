* haald supply: current from VDD and IOUTB less the output current, at code 128

.include ../spice/haald_core.spice
.include fixture.spice

vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vddl vddl 0 {vdd}
vddb vddb 0 {vdd}

vcode code 0 128
bb0 b0s 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bb1 b1s 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bb2 b2s 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bb3 b3s 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bb4 b4s 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bb5 b5s 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bb6 b6s 0 v = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
bb7 b7s 0 v = {vdd} * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))
rb0 b0s b0 200
rb1 b1s b1 200
rb2 b2s b2 200
rb3 b3s b3 200
rb4 b4s b4 200
rb5 b5s b5 200
rb6 b6s b6 200
rb7 b7s b7 200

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
