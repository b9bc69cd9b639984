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

xdut vdd 0 iref iout ioutb b0 b1 b2 b3 b4 b5 b6 b7 outbus outbus dumpbus dumpsense iref vg vg vgbuf vgbuf haald_core_open

.control
set num_threads=1
foreach offset_mv -0.5 0 0.5
  let shift = -1e-3 * $offset_mv
  alter voffset dc = $&shift
  tran 1u 5120u 0 2u
  linearize i(vmeas) v(b0s) v(b1s) v(b2s) v(b3s) v(b4s) v(b5s) v(b6s) v(b7s) v(outbus) v(dumpbus)
  let supply = v(b7s)[5115]
  let code = floor(v(b0s) / supply + 0.5) + 2 * floor(v(b1s) / supply + 0.5) + 4 * floor(v(b2s) / supply + 0.5) + 8 * floor(v(b3s) / supply + 0.5) + 16 * floor(v(b4s) / supply + 0.5) + 32 * floor(v(b5s) / supply + 0.5) + 64 * floor(v(b6s) / supply + 0.5) + 128 * floor(v(b7s) / supply + 0.5)
  let busdiff_mv = 1e3 * (v(outbus)[19] - v(dumpbus)[19])
  echo "offset $offset_mv mV: bus difference at code 0 $&busdiff_mv mV"
  echo "# code output_current_A, dump reference offset $offset_mv mV" > offset_$offset_mv.txt
  let slot = 0
  while slot < 256
    let point = 20 * slot + 19
    let number = code[point]
    let value = i(vmeas)[point]
    echo "$&number $&value" >> offset_$offset_mv.txt
    let slot = slot + 1
  end
end
.endc
.end
