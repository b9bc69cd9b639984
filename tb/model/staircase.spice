* haald model staircase: half of the linearity bench's staircase, for the model bench
* codes 0 to 127 (msb = 0) or 128 to 255 (msb = {vdd}): bits 0 to 6 step through the first
* 128 slots of tb/codes_gray.spice, 10 us each, while bit 7 sits on a source of its own. The
* model bench runs both halves side by side and appends .param msb to each copy

.include ../../spice/haald_core.spice
.include ../fixture.spice

.include ../supplies.spice
.include ../optran.spice

.include ../codes_gray.spice
vmsb msbs 0 {msb}
rmsb msbs msb 200

xdut vdd 0 iref iout ioutb b0 b1 b2 b3 b4 b5 b6 msb haald_core

* trapezoidal integration, as in the linearity bench
.option method=trap xmu=0.3

.control
set num_threads=1
save i(vmeas) v(b0s) v(b1s) v(b2s) v(b3s) v(b4s) v(b5s) v(b6s) v(msbs)
tran 1u 1280u 0 2u
linearize i(vmeas) v(b0s) v(b1s) v(b2s) v(b3s) v(b4s) v(b5s) v(b6s) v(msbs)

* the code of each slot, read back from the bit levels, as in the linearity bench
let supply = @vdd[dc]
let code = floor(v(b0s) / supply + 0.5) + 2 * floor(v(b1s) / supply + 0.5) + 4 * floor(v(b2s) / supply + 0.5) + 8 * floor(v(b3s) / supply + 0.5) + 16 * floor(v(b4s) / supply + 0.5) + 32 * floor(v(b5s) / supply + 0.5) + 64 * floor(v(b6s) / supply + 0.5) + 128 * floor(v(msbs) / supply + 0.5)

echo "# code output_current_A" > staircase.txt
let slot = 0
while slot < 128
  let point = 10 * slot + 9
  let number = code[point]
  let value = i(vmeas)[point]
  echo "$&number $&value" >> staircase.txt
  let slot = slot + 1
end
.endc
.end
