regcas dc: bus error, gain, gate range and supply current

* supplies and bias
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
ib ib 0 10u
rib ib 0 100meg

* filtered bus reference
vref vr 0 0.2
rref vr vref 100k
cref vref 0 10p

xdut vdd 0 vref bus bus out ib haald_regcas

* ladder seen from the bus
rlad bus bh 588
vbh bh 0 0.2
cbus bus 0 5p
isink bus 0 dc 66u

* laser driver input
xload out out vddl vddl sg13_lv_pmos w=200u l=0.5u ng=20
cout out 0 1p

* second cell with its drain forced, for compliance at 576 uA
vddc vddc 0 {vdd}
xcomp vddc 0 vref busc busc outc ibc haald_regcas
ibc ibc 0 10u
ribc ibc 0 100meg
rladc busc bhc 588
vbhc bhc 0 0.2
isinkc busc 0 576u
vout vo 0 0.5
rout vo outc 10

.option method=gear reltol=1e-4
.control
set num_threads=1
dc isink 1u 576u 5u
let err = (v(bus) - v(vref)) * 1e6
let vgate = v(xdut.gate)
let idd = -i(vdd) * 1e6
meas dc bus_err_1u_uv find err at=1u
meas dc bus_err_66u_uv find err at=66u
meas dc bus_err_576u_uv find err at=576u
meas dc gate_1u_v find vgate at=1u
meas dc gate_576u_v find vgate at=576u
meas dc out_576u_v find v(out) at=576u
meas dc idd_ua find idd at=66u
* gain taken from the gate swing over the bus move between 1 uA and 576 uA
let bus_move_uv = bus_err_576u_uv - bus_err_1u_uv
let gain_db = db(abs((gate_576u_v - gate_1u_v) / bus_move_uv * 1e6))
meas dc vdd_v find v(vdd) at=576u
let gate_headroom_v = vdd_v - gate_576u_v
print bus_move_uv gain_db gate_headroom_v

* compliance and saturation margin of the cascode from the model's vdss
op
let i05 = -i(vout)
let vds05 = v(outc) - v(busc)
let vdsat05 = @n.xcomp.xmc.nsg13_lv_nmos[vdss]
alter vout dc=1.0
op
let i10 = -i(vout)
let zout_mohm = 0.5/(i10 - op1.i05)*1e-6
let vds_margin_mv = (op1.vds05 - op1.vdsat05)*1e3
print zout_mohm vds_margin_mv
.endc
.end
