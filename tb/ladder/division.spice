* haald_ladder division: one bit on at a time, buses held at 0.2 V, 512 uA drawn from N1

.param vgate = 0.8

* ladder gate from a bench source, switch gates at VG or 0 V through 200 ohm
vvg vg 0 {vgate}
vgo0 go0s 0 0
vgo1 go1s 0 0
vgo2 go2s 0 0
vgo3 go3s 0 0
vgo4 go4s 0 0
vgo5 go5s 0 0
vgo6 go6s 0 0
vgo7 go7s 0 0
vgd0 gd0s 0 {vgate}
vgd1 gd1s 0 {vgate}
vgd2 gd2s 0 {vgate}
vgd3 gd3s 0 {vgate}
vgd4 gd4s 0 {vgate}
vgd5 gd5s 0 {vgate}
vgd6 gd6s 0 {vgate}
vgd7 gd7s 0 {vgate}
rgo0 go0s go0 200
rgo1 go1s go1 200
rgo2 go2s go2 200
rgo3 go3s go3 200
rgo4 go4s go4 200
rgo5 go5s go5 200
rgo6 go6s go6 200
rgo7 go7s go7 200
rgd0 gd0s gd0 200
rgd1 gd1s gd1 200
rgd2 gd2s gd2 200
rgd3 gd3s gd3 200
rgd4 gd4s gd4 200
rgd5 gd5s gd5 200
rgd6 gd6s gd6 200
rgd7 gd7s gd7 200

* buses held at 0.2 V, each source also meters its bus
vout outbus 0 0.2
vdump dumpbus 0 0.2

* 512 uA drawn from N1 by a source of 10 Mohm and 0.5 pF, metered at the pin
vmn1 n1 n1s 0
in1 n1s 0 512u
rn1 n1s 0 10meg
cn1 n1s 0 0.5p

xdut vg 0 n1 outbus dumpbus go0 go1 go2 go3 go4 go5 go6 go7 gd0 gd1 gd2 gd3 gd4 gd5 gd6 gd7 haald_ladder

.control
set num_threads=1
save i(vout) i(vdump) i(vmn1) v(n1)
let gate_on = @vvg[dc]

* bit 7 alone (code 128): the row's figure
alter vgo7 dc = $&gate_on
alter vgd7 dc = 0
op
let msb_error_pct = 100 * abs(-i(vout) / i(vmn1) - 0.5)
let n1_volts = v(n1)
let n1_ua = 1e6 * i(vmn1)
let sum_error_pct = 100 * abs((-i(vout) - i(vdump)) / i(vmn1) - 1)
print msb_error_pct n1_volts n1_ua sum_error_pct
alter vgo7 dc = 0
alter vgd7 dc = $&gate_on

* lower bits, each alone, as a share of I(N1) against 2^(k - 8)
alter vgo6 dc = $&gate_on
alter vgd6 dc = 0
op
let bit6_error_pct = 100 * abs(-i(vout) / i(vmn1) - 0.25)
print bit6_error_pct
alter vgo6 dc = 0
alter vgd6 dc = $&gate_on

alter vgo5 dc = $&gate_on
alter vgd5 dc = 0
op
let bit5_error_pct = 100 * abs(-i(vout) / i(vmn1) - 0.125)
print bit5_error_pct
alter vgo5 dc = 0
alter vgd5 dc = $&gate_on

alter vgo4 dc = $&gate_on
alter vgd4 dc = 0
op
let bit4_error_pct = 100 * abs(-i(vout) / i(vmn1) - 0.0625)
print bit4_error_pct
alter vgo4 dc = 0
alter vgd4 dc = $&gate_on

alter vgo3 dc = $&gate_on
alter vgd3 dc = 0
op
let bit3_error_pct = 100 * abs(-i(vout) / i(vmn1) - 0.03125)
print bit3_error_pct
alter vgo3 dc = 0
alter vgd3 dc = $&gate_on

alter vgo2 dc = $&gate_on
alter vgd2 dc = 0
op
let bit2_error_pct = 100 * abs(-i(vout) / i(vmn1) - 0.015625)
print bit2_error_pct
alter vgo2 dc = 0
alter vgd2 dc = $&gate_on

alter vgo1 dc = $&gate_on
alter vgd1 dc = 0
op
let bit1_error_pct = 100 * abs(-i(vout) / i(vmn1) - 0.0078125)
print bit1_error_pct
alter vgo1 dc = 0
alter vgd1 dc = $&gate_on

alter vgo0 dc = $&gate_on
alter vgd0 dc = 0
op
let bit0_error_pct = 100 * abs(-i(vout) / i(vmn1) - 0.00390625)
print bit0_error_pct
.endc
.end
