* haald compliance: code-255 current as the load supply moves IOUT across 0.5 V to 1.0 V

.include ../spice/haald_core.spice
.include fixture.spice

.include supplies.spice
.include optran.spice

vcode code 0 255
.include code_bits.spice

xdut vdd 0 iref iout ioutb b0 b1 b2 b3 b4 b5 b6 b7 haald_core

.control
set num_threads=1
dc vddl 0.8 2.2 0.01
meas dc i050 find i(vmeas) when v(iout) = 0.5
meas dc i060 find i(vmeas) when v(iout) = 0.6
meas dc i070 find i(vmeas) when v(iout) = 0.7
meas dc i080 find i(vmeas) when v(iout) = 0.8
meas dc i090 find i(vmeas) when v(iout) = 0.9
meas dc i100 find i(vmeas) when v(iout) = 1.0
let points = vector(6)
let points[0] = i050
let points[1] = i060
let points[2] = i070
let points[3] = i080
let points[4] = i090
let points[5] = i100
let fs_change_lsb = (maximum(points) - minimum(points)) / 2e-6
let fs_ua = 1e6 * mean(points)
let zout_mohm = 0.5 / abs(i100 - i050) / 1e6
print fs_change_lsb fs_ua zout_mohm
.endc
.end
