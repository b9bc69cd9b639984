regcas loop: loop gain of one bus loop, opened at the sense pin, at codes 0 and 255

* supplies and bias
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
ib ib 0 10u
rib ib 0 100meg

* filtered bus reference
vref vr 0 0.2
rref vr vref 100k
cref vref 0 10p

* double injection (Middlebrook) at the sense pin, because the input pair's gate loads the bus
xdut vdd 0 vref sense bus out ib fold fold haald_regcas
vinject sense bus dc 0 ac 0
iinject 0 bus dc 0 ac 0

* ladder seen from the bus, bus capacitance of the switches, and the code's current
* the core's loop bench gives 15 to 25 degrees less at the dump bus's code 0, so this bench only screens sizes
rlad bus bh 588
vbh bh 0 0.2
cbus bus 0 5p
isink bus 0 dc 511u

* laser driver input
xload out out vddl vddl sg13_lv_pmos w=100u l=0.5u ng=10
cout out 0 1p

.control
set num_threads=1

* output bus at codes 255 and 0, dump bus at code 0 with the reference's extra 64 uA
foreach current 511u 1u 576u
  alter isink dc = $current
  alter @vinject[acmag] = 1
  alter @iinject[acmag] = 0
  ac dec 40 1k 1g
  let tv = -v(bus) / v(sense)
  set voltage_plot = $curplot
  alter @vinject[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 40 1k 1g
  let ti = -1 - 1 / i(vinject)
  let tv = {$voltage_plot}.tv
  let gain = (tv * ti - 1) / (tv + ti + 2)
  let gain_db = db(gain)
  let phase_deg = cph(gain) * 180 / pi
  meas ac crossover when gain_db = 0 fall = last
  meas ac phase_at_crossover find phase_deg at = crossover
  let margin = 180 + phase_at_crossover
  let margin = margin - 360 * floor((margin + 180) / 360)
  let crossover_mhz = crossover / 1e6
  let dc_gain_db = gain_db[0]
  echo "pm_deg_$current = $&margin"
  echo "crossover_mhz_$current = $&crossover_mhz"
  echo "loop_gain_db_$current = $&dc_gain_db"
end
.endc
.end
