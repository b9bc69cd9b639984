haald_mirror: output error after a short dip of N1, output conductance and ratio

* reference as in the DAC's benches, servo bias from the bias cell
vddr vddr 0 {vdd}
vdd vdd 0 {vdd}
iref vddr iref_source 64u
rref vddr iref_source 10meg
cref vddr iref_source 0.5p
vmref iref_source iref 0
ib ib 0 5u

xdut vdd 0 iref iref n1 ib haald_mirror

* ladder seen from N1: 190 ohm to a 0.2 V bus puts N1 near 0.10 V, the lowest it reaches
* at any corner; the bus dips 8 mV for 100 ns (0.8 mV us) at 2 us
vbus bus 0 dc 0.2 ac 0 pwl(0 0.2 2u 0.2 2.005u 0.1896 2.1u 0.1896 2.105u 0.2)
rlad bus n1m 190
vmout n1m n1 0
cn1 n1 0 5p

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vmout) i(vmref) v(n1) v(xdut.gf) v(xdut.n1f)

* ratio and output conductance at 1 MHz (gate filter and servo in place) with N1 at
* 0.10 V and 0.12 V
op
let vbus_100mv = 0.10 + 190 * i(vmout)
let vbus_120mv = 0.12 + 190 * i(vmout)
set vbus_100mv = $&vbus_100mv
set vbus_120mv = $&vbus_120mv
alter vbus ac = 1
foreach level 100 120
  if $level = 100
    alter vbus dc = $vbus_100mv
  else
    alter vbus dc = $vbus_120mv
  end
  op
  let ratio_error = 100 * (i(vmout) / (8 * i(vmref)) - 1)
  ac lin 1 1meg 1meg
  let gout = 1e3 * abs(i(vmout) / v(n1))
  echo "ratio_error_n1_{$level}mv_pct = $&op.ratio_error"
  echo "gout_1mhz_n1_{$level}mv_ms = $&gout"
end
alter vbus ac = 0
alter vbus dc = 0.2

* the dip
tran 1n 12u 0 5n
meas tran final avg i(vmout) from = 11u to = 12u
meas tran n1_before avg v(n1) from = 1.5u to = 2u
let n1_below = n1_before - v(n1)
meas tran n1_dip_integral integ n1_below from = 2u to = 3u
let n1_dip_area_mv_us = n1_dip_integral * 1e9
let error = abs(i(vmout) - final)
meas tran error_peak max error from = 2.2u to = 12u
meas tran error_at_200ns find error at = 2.2u
meas tran gate_final avg v(xdut.gf) from = 11u to = 12u
let gate_error = abs(v(xdut.gf) - gate_final)
meas tran gate_peak max gate_error from = 2u to = 12u
let error_after_200ns_ua = error_peak * 1e6
let error_200ns_ua = error_at_200ns * 1e6
let gate_excursion_mv = gate_peak * 1e3
print n1_dip_area_mv_us error_200ns_ua error_after_200ns_ua gate_excursion_mv
.endc
.end
