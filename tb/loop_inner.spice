* haald loop_inner: the loop inside each regulated cascode, opened at its compensation capacitor, and the OTAs' output headroom

.include ../spice/haald_core.spice
.include fixture.spice

.include supplies.spice
.include optran.spice

vcode code 0 0
.include code_bits.spice

* double-injection probe (Middlebrook) between each compensation capacitor and its folding node
vprobeoutcomp outfold outcomp dc 0 ac 0
iprobeoutcomp 0 outcomp dc 0 ac 0
vprobedumpcomp dumpfold dumpcomp dc 0 ac 0
iprobedumpcomp 0 dumpcomp dc 0 ac 0

xdut vdd 0 iref iout ioutb b0 b1 b2 b3 b4 b5 b6 b7 outbus outbus dumpbus dumpbus iref vg vg nxg nxg
+ outcomp outfold dumpcomp dumpfold haald_core_open

.control
set num_threads=1

* T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -v(driven side)/v(sense) under voltage
* injection and Ti = -1 - 1/i(vprobe) under a unit current injected into the driven side.
* The gain rises through 0 dB and falls again, so the margin is the least distance of the
* phase from -180 degrees at any 0 dB crossing up to 1 GHz
foreach code 0 128 255
  alter vcode dc = $code
  foreach side out dump
    alter @vprobe{$side}comp[acmag] = 1
    alter @iprobe{$side}comp[acmag] = 0
    ac dec 40 1k 1g
    let tv = -v({$side}comp) / v({$side}fold)
    set voltage_plot = $curplot
    alter @vprobe{$side}comp[acmag] = 0
    alter @iprobe{$side}comp[acmag] = 1
    ac dec 40 1k 1g
    let ti = -1 - 1 / i(vprobe{$side}comp)
    let tv = {$voltage_plot}.tv
    let gain = (tv * ti - 1) / (tv + ti + 2)
    let gain_db = db(gain)
    let phase_deg = cph(gain) * 180 / pi
    let frequency_hz = real(frequency)
    let points = length(gain_db)
    let margin = 360
    let margin_hz = 0
    let crossings = 0
    let point = 1
    while point lt points
      let previous = point - 1
      let above = gain_db[point] gt 0
      let above_before = gain_db[previous] gt 0
      if above ne above_before
        let crossings = crossings + 1
        let wrapped = phase_deg[point] - 360 * floor((phase_deg[point] + 180) / 360)
        let distance = 180 - abs(wrapped)
        if distance lt margin
          let margin = distance
          let margin_hz = frequency_hz[point]
        end
      end
      let point = point + 1
    end
    if crossings eq 0
      echo "the loop inside the $side regulated cascode does not reach 0 dB at code $code"
    end
    echo "pm_inner_{$side}_deg = $&margin"
    echo "pm_inner_{$side}_code$code = $&margin"
    echo "crossover_inner_{$side}_code$code = $&margin_hz"
    echo "crossings_inner_{$side}_code$code = $&crossings"
    alter @iprobe{$side}comp[acmag] = 0
  end

  * output devices above saturation, from the kit model's own saturation voltage at the
  * operating point of the runs above; every value is judged
  if $code ne 128
    let pullup_out_mv = 1e3 * (@n.xdut.xregout.xmo.nsg13_lv_pmos[vds] - @n.xdut.xregout.xmo.nsg13_lv_pmos[vdss])
    let pulldown_out_mv = 1e3 * (@n.xdut.xregout.xmn2.nsg13_lv_nmos[vds] - @n.xdut.xregout.xmn2.nsg13_lv_nmos[vdss])
    let pullup_dump_mv = 1e3 * (@n.xdut.xregdump.xmo.nsg13_lv_pmos[vds] - @n.xdut.xregdump.xmo.nsg13_lv_pmos[vdss])
    let pulldown_dump_mv = 1e3 * (@n.xdut.xregdump.xmn2.nsg13_lv_nmos[vds] - @n.xdut.xregdump.xmn2.nsg13_lv_nmos[vdss])
    echo "headroom_mv = $&pullup_out_mv"
    echo "headroom_mv = $&pulldown_out_mv"
    echo "headroom_mv = $&pullup_dump_mv"
    echo "headroom_mv = $&pulldown_dump_mv"
    echo "headroom_pullup_out_code$code = $&pullup_out_mv"
    echo "headroom_pulldown_out_code$code = $&pulldown_out_mv"
    echo "headroom_pullup_dump_code$code = $&pullup_dump_mv"
    echo "headroom_pulldown_dump_code$code = $&pulldown_dump_mv"
  end
end
.endc
.end
