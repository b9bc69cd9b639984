regcas offset: bus error of the closed loop over seeded mismatch samples, run at corner tt_mismatch

* supplies and bias
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
ib ib 0 10u
rib ib 0 100meg
vref vref 0 0.2

* closed loop at mid-scale current, ladder seen from the bus
xdut vdd 0 vref bus bus out ib fold fold haald_regcas
rlad bus bh 588
vbh bh 0 0.2
isink bus 0 dc 256u
xload out out vddl vddl sg13_lv_pmos w=100u l=0.5u ng=10

.control
set num_threads=1

* each seed redraws every device of the kit's mismatch models
let samples = 40
let errors = vector(samples)
set results = $curplot
let seed = 1
while seed <= samples
  setseed $&seed
  mc_source
  op
  let {$results}.errors[{$results}.seed - 1] = (v(bus) - v(vref)) * 1e6
  setplot $results
  let seed = seed + 1
end
let offset_mean_uv = mean(errors)
let offset_sigma_uv = sqrt(mean((errors - offset_mean_uv)^2) * samples / (samples - 1))
let offset_worst_uv = vecmax(abs(errors))
print offset_mean_uv offset_sigma_uv offset_worst_uv samples
.endc
.end
