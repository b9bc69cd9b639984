regcas dc: output range of the OTA against the cascode gate, gain at the gates of codes 0 and 255

* supplies and bias
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vddb vddb 0 {vdd}
ib ib 0 10u
rib ib 0 100meg

* filtered bus reference
vref vr 0 0.2
rref vr vref 100k
cref vref 0 10p

* closed loop: ladder seen from the bus and a current sink that sets the code
xdut vdd 0 vref bus bus out ib fold fold haald_regcas
rlad bus bh 588
vbh bh 0 0.2
cbus bus 0 5p
isink bus 0 dc 1u
xload out out vddl vddl sg13_lv_pmos w=100u l=0.5u ng=10
cout out 0 1p

* same cell as the dump cascode, drain on its own supply
vdddump vdddump 0 {vdd}
xdump vdddump 0 vref busd busd vddb ibd foldd foldd haald_regcas
ibd ibd 0 10u
ribd ibd 0 100meg
rladd busd bhd 588
vbhd bhd 0 0.2
isinkd busd 0 dc 66u

* open loop: a bench servo holds the gate at vtarget through 1 MH, so the loop is open at 10 Hz
vddo vddo 0 {vdd}
xota vddo 0 vref senseo buso outo ibo foldo foldo haald_regcas
ibo ibo 0 10u
ribo ibo 0 100meg
vbuso buso 0 0.2
xloado outo outo vddl vddl sg13_lv_pmos w=100u l=0.5u ng=10
vtarget target 0 0.4
eservo servo 0 xota.gate target 0.1
vshift shifted servo 0.2
lservo shifted senseo 1meg
cin senseo drive 1
vdrive drive 0 dc 0 ac 1

.control
set num_threads=1

* gate voltages of the output cascode at codes 0 and 255 and of the dump cascode at both ends
op
let gate_code0_v = v(xdut.gate)
let bus_error_code0_uv = (v(bus) - v(vref)) * 1e6
let idd_ua = -i(vdd) * 1e6
alter isink dc = 511u
alter isinkd dc = 576u
op
let gate_code0_v = op1.gate_code0_v
let bus_error_code0_uv = op1.bus_error_code0_uv
let idd_ua = op1.idd_ua
let gate_code255_v = v(xdut.gate)
let bus_error_code255_uv = (v(bus) - v(vref)) * 1e6
let gate_dump_code255_v = op1.v(xdump.gate)
let gate_dump_code0_v = v(xdump.gate)
print gate_code0_v gate_code255_v gate_dump_code255_v gate_dump_code0_v
print bus_error_code0_uv bus_error_code255_uv idd_ua

* open-loop gain against the gate voltage in 10 mV steps; the servo holds the gate at the
* target within 0.1 %, so the target stands for the gate voltage
set results = $curplot
let supply = v(vdd)
let steps = floor((supply - 0.1) / 0.01) + 1
let gates = vector(steps)
let gains = vector(steps)
let k = 0
while k < steps
  let {$results}.gates[{$results}.k] = 0.05 + 0.01 * {$results}.k
  alter vtarget dc = {$results}.gates[{$results}.k]
  ac lin 1 10 10
  let {$results}.gains[{$results}.k] = db(v(xota.gate) / v(senseo))
  setplot $results
  let k = k + 1
end
wrdata regcas_range.txt gains

* range edges where the gain falls 6 dB below its own peak, interpolated between steps
let peak_gain_db = vecmax(gains)
let edge_db = peak_gain_db - 6
let range_low_v = gates[steps - 1]
let range_high_v = gates[0]
let k = steps - 1
while k > 0
  if gains[k - 1] < edge_db
    if gains[k] >= edge_db
      let range_low_v = gates[k - 1] + 0.01 * (edge_db - gains[k - 1]) / (gains[k] - gains[k - 1])
    end
  end
  let k = k - 1
end
let k = 0
while k < steps - 1
  if gains[k + 1] < edge_db
    if gains[k] >= edge_db
      let range_high_v = gates[k] + 0.01 * (gains[k] - edge_db) / (gains[k] - gains[k + 1])
    end
  end
  let k = k + 1
end

* gain at each cascode gate voltage
foreach gate gate_code0_v gate_code255_v gate_dump_code255_v gate_dump_code0_v
  alter vtarget dc = {$results}.$gate
  ac lin 1 10 10
  let gain = db(v(xota.gate) / v(senseo))
  echo "gain_at_$gate = $&gain"
  setplot $results
end
let lowest_gate = min(gate_code0_v, gate_dump_code255_v)
let highest_gate = max(gate_code255_v, gate_dump_code0_v)
let margin_low_mv = (lowest_gate - range_low_v) * 1e3
let margin_high_mv = (range_high_v - highest_gate) * 1e3
print peak_gain_db range_low_v range_high_v margin_low_mv margin_high_mv
.endc
.end
