* haald offset: DC code sweeps with the dump loop's reference moved by -0.5, 0 and +0.5 mV

.include ../spice/haald_core.spice
.include fixture.spice

vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vddl vddl 0 {vdd}
vddb vddb 0 {vdd}

.include codes_gray.spice

* a source in series with the dump loop's sense input acts as an offset of its reference:
* the loop holds dumpsense at VBUSREF, so DUMPBUS sits at VBUSREF + offset
voffset dumpsense dumpbus dc 0

xdut vdd 0 iref iout ioutb b0 b1 b2 b3 b4 b5 b6 b7 outbus outbus dumpbus dumpsense iref vg vg vgbuf vgbuf ofold ofold dfold dfold haald_core_open

.option method=trap xmu=0.3

.control
set num_threads=1

* reference -0.5 mV
alter voffset dc = 0.0005
tran 1u 2560u 0 2u
linearize i(vmeas) v(b0s) v(b1s) v(b2s) v(b3s) v(b4s) v(b5s) v(b6s) v(b7s) v(outbus) v(dumpbus)
let supply = v(b7s)[2555]
let code = floor(v(b0s) / supply + 0.5) + 2 * floor(v(b1s) / supply + 0.5) + 4 * floor(v(b2s) / supply + 0.5) + 8 * floor(v(b3s) / supply + 0.5) + 16 * floor(v(b4s) / supply + 0.5) + 32 * floor(v(b5s) / supply + 0.5) + 64 * floor(v(b6s) / supply + 0.5) + 128 * floor(v(b7s) / supply + 0.5)
let busdiff_minus_mv = 1e3 * (v(outbus)[9] - v(dumpbus)[9])
print busdiff_minus_mv
echo "# code output_current_A, dump reference -0.5 mV" > offset_minus.txt
let slot = 0
while slot < 256
  let point = 10 * slot + 9
  let number = code[point]
  let value = i(vmeas)[point]
  echo "$&number $&value" >> offset_minus.txt
  let slot = slot + 1
end

* reference +0 mV
alter voffset dc = -0
tran 1u 2560u 0 2u
linearize i(vmeas) v(b0s) v(b1s) v(b2s) v(b3s) v(b4s) v(b5s) v(b6s) v(b7s) v(outbus) v(dumpbus)
let supply = v(b7s)[2555]
let code = floor(v(b0s) / supply + 0.5) + 2 * floor(v(b1s) / supply + 0.5) + 4 * floor(v(b2s) / supply + 0.5) + 8 * floor(v(b3s) / supply + 0.5) + 16 * floor(v(b4s) / supply + 0.5) + 32 * floor(v(b5s) / supply + 0.5) + 64 * floor(v(b6s) / supply + 0.5) + 128 * floor(v(b7s) / supply + 0.5)
let busdiff_zero_mv = 1e3 * (v(outbus)[9] - v(dumpbus)[9])
print busdiff_zero_mv
echo "# code output_current_A, dump reference +0 mV" > offset_zero.txt
let slot = 0
while slot < 256
  let point = 10 * slot + 9
  let number = code[point]
  let value = i(vmeas)[point]
  echo "$&number $&value" >> offset_zero.txt
  let slot = slot + 1
end

* reference +0.5 mV
alter voffset dc = -0.0005
tran 1u 2560u 0 2u
linearize i(vmeas) v(b0s) v(b1s) v(b2s) v(b3s) v(b4s) v(b5s) v(b6s) v(b7s) v(outbus) v(dumpbus)
let supply = v(b7s)[2555]
let code = floor(v(b0s) / supply + 0.5) + 2 * floor(v(b1s) / supply + 0.5) + 4 * floor(v(b2s) / supply + 0.5) + 8 * floor(v(b3s) / supply + 0.5) + 16 * floor(v(b4s) / supply + 0.5) + 32 * floor(v(b5s) / supply + 0.5) + 64 * floor(v(b6s) / supply + 0.5) + 128 * floor(v(b7s) / supply + 0.5)
let busdiff_plus_mv = 1e3 * (v(outbus)[9] - v(dumpbus)[9])
print busdiff_plus_mv
echo "# code output_current_A, dump reference +0.5 mV" > offset_plus.txt
let slot = 0
while slot < 256
  let point = 10 * slot + 9
  let number = code[point]
  let value = i(vmeas)[point]
  echo "$&number $&value" >> offset_plus.txt
  let slot = slot + 1
end
.endc
.end
