haald_bias power-up, operating point, supply current and sink currents
.option method=gear reltol=1e-4

vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 1
x1 vdd 0 vg vbusref outbus dumpbus ibo ibd ibm vg nxg nxg haald_bias
cladder vg 0 58p
cota vbusref 0 50f

* keep-alive and bias pins at their working voltages
vout outbus 0 0.2
vdump dumpbus 0 0.2
vibo ibo 0 0.7
vibd ibd 0 0.7
vibm ibm 0 0.7

* one ladder unit at the bottom of the ladder
xunit unitd vg units 0 sg13_lv_nmos w=78u l=1.95u ng=1 m=1
vunitd unitd 0 0.2
vunits units 0 0.125

.control
save vg vbusref x1.vr x1.fc @n.x1.xmpo.nsg13_lv_pmos[ids] @n.x1.xmcg.nsg13_lv_nmos[ids] @n.x1.xmp9.nsg13_lv_pmos[ids] vsup#branch vout#branch vdump#branch vibo#branch vibd#branch vibm#branch vunitd#branch
tran 20n 60u 0 20n

meas tran m_vg avg v(vg) from=55u to=60u
meas tran m_vbusref avg v(vbusref) from=55u to=60u
meas tran idd avg vsup#branch from=55u to=60u
meas tran iout avg vout#branch from=55u to=60u
meas tran idump avg vdump#branch from=55u to=60u
meas tran iibo avg vibo#branch from=55u to=60u
meas tran iibd avg vibd#branch from=55u to=60u
meas tran iibm avg vibm#branch from=55u to=60u
meas tran iunit avg vunitd#branch from=55u to=60u
meas tran impo avg @n.x1.xmpo.nsg13_lv_pmos[ids] from=55u to=60u
meas tran imcg avg @n.x1.xmcg.nsg13_lv_nmos[ids] from=55u to=60u
meas tran imp9 avg @n.x1.xmp9.nsg13_lv_pmos[ids] from=55u to=60u
meas tran fc_low when v(x1.fc)=0.3 fall=last

* last excursion outside 1 % of the final value
let n = length(time)
let k = n - 1
let tvg = 0
let tvb = 0
while k > 0
  if tvg = 0
    if abs(vg[k] - m_vg) > 0.01 * m_vg
      let tvg = time[k]
    end
  end
  if tvb = 0
    if abs(vbusref[k] - m_vbusref) > 0.01 * m_vbusref
      let tvb = time[k]
    end
  end
  if tvg > 0
    if tvb > 0
      break
    end
  end
  let k = k - 1
end

let vg_v = m_vg
let vbusref_v = m_vbusref
let idd_ua = -idd * 1e6
* buffer draw from VDD: output PMOS, fold resistor and its gate bias
let buffer_iq_ua = (abs(impo) + abs(imcg) + abs(imp9)) * 1e6
let outbus_ua = -iout * 1e6
let dumpbus_ua = -idump * 1e6
let ibo_ua = -iibo * 1e6
let ibd_ua = -iibd * 1e6
let ibm_ua = -iibm * 1e6
let runit_ohm = 0.075 / (-iunit)
let vl_mv = 512e-6 * runit_ohm * 1e3
let vg_settle_us = (tvg - 10e-6) * 1e6
let vbusref_settle_us = (tvb - 10e-6) * 1e6
let fastcharge_release_us = (fc_low - 10e-6) * 1e6
echo "vg_v = $&vg_v"
echo "vbusref_v = $&vbusref_v"
echo "idd_ua = $&idd_ua"
echo "buffer_iq_ua = $&buffer_iq_ua"
echo "outbus_ua = $&outbus_ua"
echo "dumpbus_ua = $&dumpbus_ua"
echo "ibo_ua = $&ibo_ua"
echo "ibd_ua = $&ibd_ua"
echo "ibm_ua = $&ibm_ua"
echo "runit_ohm = $&runit_ohm"
echo "vl_mv = $&vl_mv"
echo "vg_settle_us = $&vg_settle_us"
echo "vbusref_settle_us = $&vbusref_settle_us"
echo "fastcharge_release_us = $&fastcharge_release_us"
.endc
.end
