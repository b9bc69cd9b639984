* haald ripple: output current at code 128 with 50 mV of sine on every supply

.include ../spice/haald_core.spice
.include fixture.spice
.include optran.spice

vdd vdd 0 dc {vdd} sin({vdd} 0.05 1meg)
vddr vddr 0 dc {vdd} sin({vdd} 0.05 1meg)
vddl vddl 0 dc {vdd} sin({vdd} 0.05 1meg)
vddb vddb 0 dc {vdd} sin({vdd} 0.05 1meg)
vdig vdig 0 dc {vdd} sin({vdd} 0.05 1meg)

* code 128 from the rippling logic supply
rb7 vdig b7 200
rb6 0 b6 200
rb5 0 b5 200
rb4 0 b4 200
rb3 0 b3 200
rb2 0 b2 200
rb1 0 b1 200
rb0 0 b0 200

xdut vdd 0 iref iout ioutb b0 b1 b2 b3 b4 b5 b6 b7 haald_core

.control
set num_threads=1
let supply = @vdd[dc]

tran 2n 6u
meas tran iout_pp pp i(vmeas) from = 4u to = 6u
meas tran n1_pp pp v(xdut.xopen.n1) from = 4u to = 6u
meas tran vg_pp pp v(xdut.vg) from = 4u to = 6u
meas tran vbusref_pp pp v(xdut.xopen.vbusref) from = 4u to = 6u
meas tran outbus_pp pp v(xdut.outbus) from = 4u to = 6u
let busdiff = v(xdut.outbus) - v(xdut.dumpbus)
meas tran busdiff_pp pp busdiff from = 4u to = 6u
let ripple_1mhz_ua = 0.5e6 * iout_pp
let n1_1mhz_mv = 0.5e3 * n1_pp
let vg_1mhz_mv = 0.5e3 * vg_pp
let vbusref_1mhz_mv = 0.5e3 * vbusref_pp
let outbus_1mhz_mv = 0.5e3 * outbus_pp
let busdiff_1mhz_mv = 0.5e3 * busdiff_pp
print ripple_1mhz_ua n1_1mhz_mv vg_1mhz_mv vbusref_1mhz_mv outbus_1mhz_mv busdiff_1mhz_mv

foreach source vdd vddr vddl vddb vdig
  alter $source sin = [ $&supply 0.05 10meg ]
end
save all @cload[i]
tran 0.2n 1.5u
meas tran iout10_pp pp i(vmeas) from = 1.2u to = 1.5u
let ripple_10mhz_ua = 0.5e6 * iout10_pp

* the current into the IOUT pin itself, without the fixture's 1 pF
let pin_current = i(vmeas) - @cload[i]
meas tran pin10_pp pp pin_current from = 1.2u to = 1.5u
let ripple_10mhz_pin_ua = 0.5e6 * pin10_pp

* the supply's own period, 100 ns when the alter above took (an alter of @$source[sin] in
* this loop once left every source at 1 MHz without a word)
meas tran vdd_period trig v(vdd) val = $&supply rise = 2 targ v(vdd) val = $&supply rise = 3
let supply_period_10mhz_ns = 1e9 * vdd_period
print ripple_10mhz_ua ripple_10mhz_pin_ua supply_period_10mhz_ns
.endc
.end
