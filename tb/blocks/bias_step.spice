haald_bias VG recovery after a switch-gate charge step and a 2 mA load
.option method=gear reltol=1e-4

vsup vsup 0 {vdd}
rsup vsup vdd 1
x1 vdd 0 vg vbusref outbus dumpbus ibo ibd ibm vg nxg nxg haald_bias
cladder vg 0 58p
cota vbusref 0 50f
vout outbus 0 0.2
vdump dumpbus 0 0.2
vibo ibo 0 0.7
vibd ibd 0 0.7
vibm ibm 0 0.7

* 14 pC in 5 ns at 1 us, then 2 mA held for 300 ns at 3 us
iq vg 0 pwl(0 0 1u 0 1.0005u 2.8m 1.0045u 2.8m 1.005u 0 3u 0 3.001u 2m 3.3u 2m 3.301u 0)

.control
save vg
tran 0.2n 5u 0 0.5n
meas tran vg0 avg v(vg) from=0.8u to=1u
meas tran vgmin min v(vg) from=1u to=1.5u
meas tran vg80 find v(vg) at=1.08u
meas tran vgload find v(vg) at=3.3u
meas tran vgmin2 min v(vg) from=3u to=3.3u

* last excursion beyond 2.5 mV after the charge step
let k = length(time) - 1
let trec = 0
while k > 0
  if time[k] < 2.9e-6
    if time[k] > 1e-6
      if abs(vg[k] - vg0) > 2.5e-3
        let trec = time[k]
        break
      end
    end
  end
  let k = k - 1
end

let step_droop_mv = (vg0 - vgmin) * 1e3
let step_error_80ns_mv = (vg80 - vg0) * 1e3
let step_recover_ns = (trec - 1e-6) * 1e9
let load_2ma_drop_mv = (vg0 - vgload) * 1e3
let load_2ma_min_mv = (vg0 - vgmin2) * 1e3
echo "step_droop_mv = $&step_droop_mv"
echo "step_error_80ns_mv = $&step_error_80ns_mv"
echo "step_recover_ns = $&step_recover_ns"
echo "load_2ma_drop_mv = $&load_2ma_drop_mv"
echo "load_2ma_min_mv = $&load_2ma_min_mv"
.endc
.end
