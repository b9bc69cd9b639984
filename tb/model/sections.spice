* haald model sections: code 0, code 85 with each bit flipped in turn, and code 255 at two
* output voltages

.include ../../spice/haald_core.spice
.include ../fixture.spice
.include ../optran.spice

vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vddb vddb 0 {vdd}

* slots of 20 us: codes 0, 85, then 85 with each bit 0 to 7 flipped, then 255
vcode code 0 pwl(0 0 20u 0 20.0001u 85 40u 85 40.0001u 84 60u 84 60.0001u 87 80u 87 80.0001u 81
+ 100u 81 100.0001u 93 120u 93 120.0001u 69 140u 69 140.0001u 117 160u 117 160.0001u 21
+ 180u 21 180.0001u 213 200u 213 200.0001u 255)
.include ../code_bits.spice

* the load's own supply ramps to 1.25 V and then 1.55 V under code 255, which puts IOUT at
* about 0.6 V and 0.9 V at every corner; a ramp, because a step kicks the bus reference's
* filter and leaves the current about 2 uA low 20 us later
vddl vddl 0 pwl(0 {vdd} 220u {vdd} 230u 1.25 260u 1.25 280u 1.55)

xdut vdd 0 iref iout ioutb b0 b1 b2 b3 b4 b5 b6 b7 haald_core

* trapezoidal integration, as in the linearity bench
.option method=trap

.control
set num_threads=1
save i(vmeas) v(iout)
tran 1u 320u 0 2u
linearize i(vmeas) v(iout)

* the end of each slot; differences are taken here, because echo keeps six digits
let current = i(vmeas)
let voltage = v(iout)
let keep_alive_ua = 1e6 * current[19]
let base = current[39]
let section0_ua = 1e6 * (base - current[59])
let section1_ua = 1e6 * (current[79] - base)
let section2_ua = 1e6 * (base - current[99])
let section3_ua = 1e6 * (current[119] - base)
let section4_ua = 1e6 * (base - current[139])
let section5_ua = 1e6 * (current[159] - base)
let section6_ua = 1e6 * (base - current[179])
let section7_ua = 1e6 * (current[199] - base)
let full_scale_ua = 1e6 * current[219]
let conductance_ns = 1e9 * (current[319] - current[259]) / (voltage[319] - voltage[259])
let output_voltage = voltage[259]
let output_swing = voltage[319] - voltage[259]

echo "keep_alive_ua $&keep_alive_ua" > sections.txt
echo "section0_ua $&section0_ua" >> sections.txt
echo "section1_ua $&section1_ua" >> sections.txt
echo "section2_ua $&section2_ua" >> sections.txt
echo "section3_ua $&section3_ua" >> sections.txt
echo "section4_ua $&section4_ua" >> sections.txt
echo "section5_ua $&section5_ua" >> sections.txt
echo "section6_ua $&section6_ua" >> sections.txt
echo "section7_ua $&section7_ua" >> sections.txt
echo "full_scale_ua $&full_scale_ua" >> sections.txt
echo "conductance_ns $&conductance_ns" >> sections.txt
echo "output_voltage $&output_voltage" >> sections.txt
echo "output_swing $&output_swing" >> sections.txt
.endc
.end
