* haald offset: DC code sweeps with the dump loop's reference moved by -0.5, 0 and +0.5 mV

.include ../spice/haald_core.spice
.include fixture.spice

vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vddl vddl 0 {vdd}
vddb vddb 0 {vdd}

vcode code 0 0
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

* a source in series with the dump loop's sense input acts as an offset of its reference:
* the loop holds dumpsense at VBUSREF, so DUMPBUS sits at VBUSREF + offset
voffset dumpsense dumpbus dc 0

xdut vdd 0 iref iout ioutb b0 b1 b2 b3 b4 b5 b6 b7 outbus outbus dumpbus dumpsense iref vg vg vgbuf vgbuf haald_core_open

.control
set num_threads=1
foreach offset_mv -0.5 0 0.5
  let shift = -1e-3 * $offset_mv
  alter voffset dc = $&shift
  dc vcode 0 255 1
  let current = i(vmeas)
  let busdiff_mv = 1e3 * (v(outbus)[128] - v(dumpbus)[128])
  echo "offset $offset_mv mV: bus difference at code 128 $&busdiff_mv mV"
  echo "# code output_current_A, dump reference offset $offset_mv mV" > offset_$offset_mv.txt
  let code = 0
  while code < 256
    let value = current[code]
    echo "$&code $&value" >> offset_$offset_mv.txt
    let code = code + 1
  end
end
.endc
.end
