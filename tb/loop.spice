* haald loop: loop gain of each bus loop, opened at its OTA's sense input, the other loop closed

.include ../spice/haald_core.spice
.include fixture.spice

.include supplies.spice
.include optran.spice

vcode code 0 0
.include code_bits.spice

* double-injection probes (Middlebrook): a series voltage and a shunt current at each loop's
* sense input, for the two bus loops, the mirror's drain servo, the VG servo and the VG buffer
vprobeout outsense outbus dc 0 ac 0
iprobeout 0 outbus dc 0 ac 0
vprobedump dumpsense dumpbus dc 0 ac 0
iprobedump 0 dumpbus dc 0 ac 0
vprobemirror irefsense iref dc 0 ac 0
iprobemirror 0 iref dc 0 ac 0
vprobeservo vgsense vg dc 0 ac 0
iprobeservo 0 vg dc 0 ac 0
vprobebuffer ogate nxg dc 0 ac 0
iprobebuffer 0 nxg dc 0 ac 0

xdut vdd 0 iref iout ioutb b0 b1 b2 b3 b4 b5 b6 b7 outbus outsense dumpbus dumpsense irefsense vg vgsense nxg ogate
+ outfold outfold dumpfold dumpfold haald_core_open

.control
set num_threads=1

* T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -v(driven side)/v(sense) under voltage
* injection and Ti = -1 - 1/i(vprobe) under a unit current injected into the driven side

foreach code 0 1 2 16 128 255
  alter vcode dc = $code
  alter @vprobeout[acmag] = 1
  alter @iprobeout[acmag] = 0
  ac dec 20 1k 10g
  let tv = -v(outbus) / v(outsense)
  set voltage_plot = $curplot
  alter @vprobeout[acmag] = 0
  alter @iprobeout[acmag] = 1
  ac dec 20 1k 10g
  let ti = -1 - 1 / i(vprobeout)
  let tv = {$voltage_plot}.tv
  let gain = (tv * ti - 1) / (tv + ti + 2)
  let gain_db = db(gain)
  let phase_deg = cph(gain) * 180 / pi
  meas ac crossover when gain_db = 0 fall = last
  meas ac phase_at_crossover find phase_deg at = crossover
  let margin = 180 + phase_at_crossover
  let margin = margin - 360 * floor((margin + 180) / 360)
  let dc_gain_db = gain_db[0]
  echo "pm_out_deg = $&margin"
  echo "pm_out_code$code = $&margin"
  echo "crossover_out_code$code = $&crossover"
  echo "loop_gain_out_code$code = $&dc_gain_db"

  * 0 dB crossings from 1 kHz to 1 GHz, and the highest gain from the first dip after the
  * crossover up to 1 GHz, which is the gain at 1 GHz where the gain only falls
  let frequency_hz = real(frequency)
  let crossings = 0
  let first_fall = 0
  let point = 1
  while frequency_hz[point] le 1.001e9
    let previous = point - 1
    let above = gain_db[point] gt 0
    let above_before = gain_db[previous] gt 0
    if above ne above_before
      let crossings = crossings + 1
      if above_before and first_fall eq 0
        let first_fall = point
      end
    end
    let point = point + 1
  end
  echo "crossings_out = $&crossings"
  echo "crossings_out_code$code = $&crossings"
  if first_fall gt 0
    let band_end = point - 1
    let peak_db = gain_db[band_end]
    let peak_hz = frequency_hz[band_end]
    let point = first_fall + 1
    while point lt band_end
      let previous = point - 1
      let following = point + 1
      if gain_db[point] ge gain_db[previous] and gain_db[point] ge gain_db[following] and gain_db[point] gt peak_db
        let peak_db = gain_db[point]
        let peak_hz = frequency_hz[point]
      end
      let point = point + 1
    end
    echo "peak_above_crossover_out_db = $&peak_db"
    echo "peak_above_crossover_out_code$code = $&peak_db"
    echo "peak_frequency_out_code$code = $&peak_hz"
  else
    echo "the output loop's gain does not fall through 0 dB below 1 GHz at code $code"
  end
  alter @iprobeout[acmag] = 0
end

foreach code 0 127 128 254 255
  alter vcode dc = $code
  alter @vprobedump[acmag] = 1
  alter @iprobedump[acmag] = 0
  ac dec 20 1k 10g
  let tv = -v(dumpbus) / v(dumpsense)
  set voltage_plot = $curplot
  alter @vprobedump[acmag] = 0
  alter @iprobedump[acmag] = 1
  ac dec 20 1k 10g
  let ti = -1 - 1 / i(vprobedump)
  let tv = {$voltage_plot}.tv
  let gain = (tv * ti - 1) / (tv + ti + 2)
  let gain_db = db(gain)
  let phase_deg = cph(gain) * 180 / pi
  meas ac crossover when gain_db = 0 fall = last
  meas ac phase_at_crossover find phase_deg at = crossover
  let margin = 180 + phase_at_crossover
  let margin = margin - 360 * floor((margin + 180) / 360)
  let dc_gain_db = gain_db[0]
  echo "pm_dump_deg = $&margin"
  echo "pm_dump_code$code = $&margin"
  echo "crossover_dump_code$code = $&crossover"
  echo "loop_gain_dump_code$code = $&dc_gain_db"

  * 0 dB crossings from 1 kHz to 1 GHz, and the highest gain from the first dip after the
  * crossover up to 1 GHz, which is the gain at 1 GHz where the gain only falls
  let frequency_hz = real(frequency)
  let crossings = 0
  let first_fall = 0
  let point = 1
  while frequency_hz[point] le 1.001e9
    let previous = point - 1
    let above = gain_db[point] gt 0
    let above_before = gain_db[previous] gt 0
    if above ne above_before
      let crossings = crossings + 1
      if above_before and first_fall eq 0
        let first_fall = point
      end
    end
    let point = point + 1
  end
  echo "crossings_dump = $&crossings"
  echo "crossings_dump_code$code = $&crossings"
  if first_fall gt 0
    let band_end = point - 1
    let peak_db = gain_db[band_end]
    let peak_hz = frequency_hz[band_end]
    let point = first_fall + 1
    while point lt band_end
      let previous = point - 1
      let following = point + 1
      if gain_db[point] ge gain_db[previous] and gain_db[point] ge gain_db[following] and gain_db[point] gt peak_db
        let peak_db = gain_db[point]
        let peak_hz = frequency_hz[point]
      end
      let point = point + 1
    end
    echo "peak_above_crossover_dump_db = $&peak_db"
    echo "peak_above_crossover_dump_code$code = $&peak_db"
    echo "peak_frequency_dump_code$code = $&peak_hz"
  else
    echo "the dump loop's gain does not fall through 0 dB below 1 GHz at code $code"
  end
  alter @iprobedump[acmag] = 0
end

foreach code 0 255
  alter vcode dc = $code
  alter @vprobemirror[acmag] = 1
  alter @iprobemirror[acmag] = 0
  ac dec 20 10 10g
  let tv = -v(iref) / v(irefsense)
  set voltage_plot = $curplot
  alter @vprobemirror[acmag] = 0
  alter @iprobemirror[acmag] = 1
  ac dec 20 10 10g
  let ti = -1 - 1 / i(vprobemirror)
  let tv = {$voltage_plot}.tv
  let gain = (tv * ti - 1) / (tv + ti + 2)
  let gain_db = db(gain)
  let phase_deg = cph(gain) * 180 / pi
  meas ac crossover when gain_db = 0 fall = last
  meas ac phase_at_crossover find phase_deg at = crossover
  let margin = 180 + phase_at_crossover
  let margin = margin - 360 * floor((margin + 180) / 360)
  let dc_gain_db = gain_db[0]
  echo "pm_mirror_deg = $&margin"
  echo "pm_mirror_code$code = $&margin"
  echo "crossover_mirror_code$code = $&crossover"
  echo "loop_gain_mirror_code$code = $&dc_gain_db"
  alter @iprobemirror[acmag] = 0
end

foreach code 128
  alter vcode dc = $code
  alter @vprobeservo[acmag] = 1
  alter @iprobeservo[acmag] = 0
  ac dec 20 10 10g
  let tv = -v(vg) / v(vgsense)
  set voltage_plot = $curplot
  alter @vprobeservo[acmag] = 0
  alter @iprobeservo[acmag] = 1
  ac dec 20 10 10g
  let ti = -1 - 1 / i(vprobeservo)
  let tv = {$voltage_plot}.tv
  let gain = (tv * ti - 1) / (tv + ti + 2)
  let gain_db = db(gain)
  let phase_deg = cph(gain) * 180 / pi
  meas ac crossover when gain_db = 0 fall = last
  meas ac phase_at_crossover find phase_deg at = crossover
  let margin = 180 + phase_at_crossover
  let margin = margin - 360 * floor((margin + 180) / 360)
  let dc_gain_db = gain_db[0]
  echo "pm_servo_deg = $&margin"
  echo "pm_servo_code$code = $&margin"
  echo "crossover_servo_code$code = $&crossover"
  echo "loop_gain_servo_code$code = $&dc_gain_db"
  alter @iprobeservo[acmag] = 0
end

foreach code 128
  alter vcode dc = $code
  alter @vprobebuffer[acmag] = 1
  alter @iprobebuffer[acmag] = 0
  ac dec 20 10 10g
  let tv = -v(nxg) / v(ogate)
  set voltage_plot = $curplot
  alter @vprobebuffer[acmag] = 0
  alter @iprobebuffer[acmag] = 1
  ac dec 20 10 10g
  let ti = -1 - 1 / i(vprobebuffer)
  let tv = {$voltage_plot}.tv
  let gain = (tv * ti - 1) / (tv + ti + 2)
  let gain_db = db(gain)
  let phase_deg = cph(gain) * 180 / pi
  meas ac crossover when gain_db = 0 fall = last
  meas ac phase_at_crossover find phase_deg at = crossover
  let margin = 180 + phase_at_crossover
  let margin = margin - 360 * floor((margin + 180) / 360)
  let dc_gain_db = gain_db[0]
  echo "pm_buffer_deg = $&margin"
  echo "pm_buffer_code$code = $&margin"
  echo "crossover_buffer_code$code = $&crossover"
  echo "loop_gain_buffer_code$code = $&dc_gain_db"
  alter @iprobebuffer[acmag] = 0
end

.endc
.end
