* haald ripple against frequency: output current at code 128 with 50 mV of sine on every
* supply, as in the ripple bench, from 100 kHz to 50 MHz; for the datasheet's figure

.include ../../spice/haald_core.spice
.include ../fixture.spice
.include ../optran.spice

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
save i(vmeas)

* each frequency runs 4 us plus two periods and takes the last two periods, as the ripple
* bench does at 1 MHz; 200 time steps a period at most
echo "# frequency_Hz ripple_amplitude_uA" > ripple_sweep.txt
foreach freq 1e5 2e5 5e5 1e6 2e6 5e6 1e7 2e7 5e7
  foreach source vdd vddr vddl vddb vdig
    alter $source sin = [ $&supply 0.05 $freq ]
  end
  let period = 1 / $freq
  let tstop = 4e-6 + 2 * period
  let tfrom = 4e-6
  let tstep = period / 200
  tran $&tstep $&tstop 0 $&tstep
  meas tran iout_pp pp i(vmeas) from = $&tfrom to = $&tstop
  let ripple_ua = 0.5e6 * iout_pp
  echo "$freq $&ripple_ua" >> ripple_sweep.txt
  print ripple_ua
end
.endc
.end
