# HAALD

HAALD is an 8-bit current-sink DAC in IHP SG13G2 that sets the bias current of a laser
driver. It sinks code x 2 uA plus a 1 uA keep-alive (0 to 510 uA in 2 uA steps) into IOUT
and stays monotonic while SerDes logic shares its 1.2 V supply. A 64 uA reference is
mirrored 1:8 into a Bult-Geelen MOS R-2R ladder of 33 identical sg13_lv_nmos units on one
gate and one bulk. Both ladder buses are held at 0.2 V by regulated cascodes, so each node
divides its current in two by symmetry rather than by the device model.

```
                                              IOUT (0.5-1.0 V)            IOUTB (tie to VDD)
                                                 |                            |
 IREF -->[haald_mirror]-- N1 --[haald_ladder]--+-- OUTBUS --[haald_regcas]----+     (+ = VBUSREF)
          1:8, drain servo,     33 units       |     1 uA keep-alive          |
          RC-filtered gate                      +-- DUMPBUS --[haald_regcas]---+     (+ = VBUSREF)
                                  |  GO/GD[7:0]        64 uA keep-alive   [haald_ioutb] PMOS from VDD
 D[7:0],CLK,RST_N -->[haald_ctrl]-->[haald_swdrv] x8  (rail = VG)
                        [haald_bias] --> VG (replica servo, class-AB buffer), VBUSREF 0.2 V (filtered),
                                         keep-alive sinks, 10 kohm bus bridge, OTA biases, start-up
```

## Results

Every figure below comes from `signoff sim signoff/haald.toml BENCH --corner CORNER`, one
bench at one corner, on this tree, at the four corners tt (1.2 V, 27 C), ss_cold (1.08 V,
-20 C), ss_hot (1.08 V, 95 C) and ff_hot (1.32 V, 95 C); `signoff run` in CI makes the same
runs. The ladder is the extracted layout with its wiring capacitance (Magic's extraction
with each unit's fingers joined, see the page "Ladder layout"); every other cell is its
schematic. The bench that made each figure is named; "worst" is over the four corners.

| Row | Limit | tt | Worst (corner) | Bench | Status |
|---|---|---|---|---|---|
| DNL, nominal | 0.8 LSB | 0.051 | 0.149 (ff_hot) | linearity | met |
| INL, nominal | 1.0 LSB | 0.074 | 0.176 (ss_hot) | linearity | met |
| Smallest step, 30 mismatch seeds | 0 LSB | 0.170 | 0.170 (tt) | linearity | met |
| INL, 30 mismatch seeds (stretch) | 0.5 LSB | 2.035 | 2.035 (tt) | linearity | missed, stretch, pending |
| Full-scale settling | 200 ns | 62 to 171 | 301 (ss_hot) | settling | missed at ss_hot, pending |
| Ripple, 50 mV at 1 MHz | 1.0 uA | 0.437 | 0.600 (ss_hot) | ripple | met |
| Ripple, 50 mV at 10 MHz (stretch) | 1.0 uA | 6.24 | 9.14 (ss_hot) | ripple | missed, stretch, pending |
| Full-scale change, IOUT 0.5 to 1.0 V | 0.5 LSB | 0.004 | 0.010 (ss_hot) | compliance | met |
| Supply current, code 128 | 0.5 mA | 0.431 | (tt only) | supply | met |
| Full scale at tt | 499.8 to 520.2 uA | 512.0 | (tt only) | function | met |
| Full scale | 484.5 to 535.5 uA | 512.0 | 505.4 (ss_hot) | function | met |
| Output loop phase margin | 45 deg | 61.2 | 58.5 (ff_hot) | loop | met |
| Dump loop phase margin | 45 deg | 53.9 | 50.5 (ff_hot) | loop | met |
| Start-up, VG and VBUSREF within 1 % | 20 us | 5.9 | 9.8 (ss_cold) | startup | met |
| Smallest step, nominal (project row) | 0 LSB | 0.972 | 0.924 (ff_hot) | linearity | met |
| Ladder overdrive (project row) | 0.2 V | 0.341 | 0.247 (ss_cold) | linearity | met |
| Mirror ratio error (project row) | 0.5 % | 0.023 | 0.265 (ss_hot) | linearity | met |
| IOUTB open against tied (project row) | 0.5 LSB | 0.0004 | 0.0023 (ss_cold) | open_dump | met |
| Mirror servo margin (project row) | 45 deg | 72.1 | 67.6 (ss_cold) | loop | met |
| VG servo margin (project row) | 45 deg | 84.3 | 82.5 (ss_cold) | loop | met |
| VG buffer margin (project row) | 45 deg | 85.7 | 85.2 (ss_cold) | loop | met |
| Loop inside the output OTA (project row) | 45 deg | 34.7 | 30.1 (ss_hot) | loop_inner | missed, pending |
| Loop inside the dump OTA (project row) | 45 deg | 37.8 | 32.6 (ss_hot) | loop_inner | missed, pending |
| Bus loops' 0 dB crossings to 1 GHz (project rows) | 1 | 1 | 1 (every corner) | loop | met |
| Bus loops' gain after their first dip (project rows) | 0 dB | -8.25 | -7.84 (ff_hot) | loop | met |
| OTA output devices above saturation (project row) | 50 mV | 237 | 86 (ff_hot) | loop_inner | met |
| Bus difference sigma, 30 seeds, codes 0 and 255 (project rows) | 0.38 mV | 0.386, 0.387 | (tt only) | linearity | missed, pending |
| Model against transistors | 0.25 LSB | 0.084 | (tt only) | model | met |
| Model full scale (project row) | 484.5 to 535.5 uA | 511.4 | 509.6 (ss_hot) | model_corners | met |
| Model DNL (project row) | 0.8 LSB | 0.024 | 0.113 (ff_hot) | model_corners | met |
| Model INL (project row) | 1.0 LSB | 0.019 | 0.077 (ff_hot) | model_corners | met |
| Register bench, failed checks | 0 | 0 | (no corner) | logic | met |
| Register reset, unknown outputs | 0 | 0 | (no corner) | logic | met |
| Register route violations | 0 | 0 | (one run) | flow | met |
| Register slack, slow corner, 5 % derate | 0 ns | 0.341 | (one run) | flow | met |
| Register slack, fast corner, 5 % derate | 0 ns | 0.114 | (one run) | flow | met |

The settling bench also steps 127 to 128 and 0 to 1, whose settling times are printed and
not judged by the row: 47 to 78 ns and 430 to 723 ns over the four corners (signoff sim of
each corner, extracted ladder); the 0 to 1 step is slow because the output loop has little gain at code 0.
Between 10 % and 90 % of a full-scale step the output cascode's gate moves at 3.4 to
4.1 V/us and the dump cascode's at 0.97 to 1.34 V/us (settling bench), and with the bus
forced 100 mV off the regulated cascode slews its gate at 4.4 to 5.3 V/us up and 3.3 to
5.5 V/us down (`make slew`, block bench, schematic). A class-AB redesign with a slew detector met settling at
ss_hot in 166 ns but broke start-up, the operating point at tt and the loop inside the OTA,
so it was not adopted (page "Design failures"). The loop inside each regulated cascode, now
opened by the loop_inner bench at its compensation capacitor, has 30 to 44 degrees (CI's
signoff run, extracted ladder).

The linearity bench holds each code 10 us since the model bench joined CI (20 us before);
the two 30-seed rows above come from CI's `signoff run` of the same benches, and the page
"Architecture" gives the difference between the two slot lengths at each corner (at most
0.014 LSB of DNL or INL). The model row compares the INL of the real-number model, whose
parameters come from two short block runs at tt, with the INL of the transistors'
staircase (the linearity bench's, run in two halves) at every code; the model's own full scale, DNL and INL are project rows at the
specification's limits at every corner, and the planted slip of crossing D6 and D7 at the
switch drivers is caught by the model's DNL row (128 LSB). The page "Real-number model"
describes both benches. The register's bench runs in Icarus with no
corner, and its planted fault (a synchronous reset in place of the asynchronous one) is
caught by the reset row.

The ripple bench ran its 10 MHz case at 1 MHz until this version (an ngspice alter that did
nothing, see the page "Design failures"), so the 10 MHz stretch row, once read as met, is missed:
at 10 MHz the bus loops have no gain left, and half of the figure at tt is the fixture's
1 pF at IOUT following the load's own rippling supply.

The supply row is judged at tt only; the same bench reads 0.359 mA at ss_cold, 0.361 mA at
ss_hot and 0.511 mA at ff_hot. The planted circuit fault (the bus reference's fast-charge
switch gate left on VSS) is caught by the startup row. `signoff run signoff/ladder.toml`
signs off the drawn ladder alone: DRC and LVS pass, its row (the MSB leg's division error,
at most 0.05 %) reads 0.0005 to 0.0079 %, and its planted fault (the two switches of bit 7
swapped in the array plan) is caught by LVS.

At ss_cold (and for the compliance bench at tt) the DAC's DC operating point fails gmin and
source stepping at some codes, and ngspice then runs a transient operating point, which
tb/optran.spice sets to 40 us for every deck that starts from an operating point, so that
the start-up timer and the reference filter have settled. The settling bench also holds code 0
for 12 us before its first step (30 us until the fallback was lengthened).

In the 30 mismatch seeds at tt (CI's `signoff run`, 10 us slots) the bus difference ranges
from -0.85 to +0.76 mV at code 0 and from -0.96 to +0.66 mV at code 255 (sigma 0.386 and
0.387 mV), and INL from 0.14 to 2.03 LSB. The two OTAs' offsets
(263 uV sigma each in the regulated cascode's block bench) set the stretch row, as the
design review's case C4 says; the first-cut OTA gave at most 1.15 LSB over the same
seeds.

Two records run outside CI. The crossings of the specification's ranges are in the page
"Crossings". The linearity record with the ladder's wire resistance (`make wires`, page
"Ladder layout") runs the whole DAC on Magic's own netlist of the ladder with capacitance
only and with its 10,470 wire resistors, with ngspice's KLU solver:

| Corner | DNL, c | INL, c | DNL, rc | INL, rc |
|---|---|---|---|---|
| tt | 0.207 | 0.183 | 0.280 | 0.208 |
| ff_hot | 0.154 | 0.222 | 0.178 | 0.284 |

The figures are in LSB, on the extracted ladder with the other blocks from their
schematics. They were made with the regulated cascode's first mended sizing (161/30 um
sinks, 3.75 pF, 1/1 um start-up device), before the sinks and the capacitor were raised,
so the two columns compare the ladder's wiring and not the circuit in the tree. The ladder
alone with wire resistance moves the MSB leg's division by 0.0033 % of I(N1) at tt (about
0.01 LSB; 0.0017 to 0.0107 % over the corners against 0.0005 to 0.0079 % with capacitance
only, `signoff sim signoff/ladder.toml division -D wires=rc`).

### Bus offset sensitivity

`make offset` moves the dump loop's reference by -0.5, 0 and +0.5 mV through a source in
series with its sense pin and sweeps all codes at tt on transistors (schematic, with the
ladder's schematic, through tb/run_deck.sh). Run on the circuit in this tree (`make
offset`, tb/offset.spice):

| Dump reference offset | Bus difference at code 0 | DNL | INL | Smallest step |
|---|---|---|---|---|
| -0.5 mV | +0.57 mV | 0.474 LSB | 1.172 LSB | 0.578 LSB |
| 0 | +0.07 mV | 0.051 LSB | 0.074 LSB | 0.972 LSB |
| +0.5 mV | -0.43 mV | 0.444 LSB | 1.099 LSB | 0.578 LSB |

The largest |DNL| moves by about 0.41 LSB for 0.5 mV of bus difference, about 0.8 LSB per
mV against the plan's 1.1, and INL by about 2.1 LSB per mV against the plan's 3. The first
circuit gave 0.9 and 2.6 LSB per mV.

## Use

The tools the project needs are ngspice, xschem, Magic, Yosys (with read_slang), Icarus
Verilog (iverilog and vvp, with -g2012), OpenROAD and KLayout with the stock OpenROAD flow
scripts under `$FLOW_HOME`, python3 with pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off command, which runs the kit's KLayout DRC deck and Magic
and netgen for extraction and LVS.
Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is on the pending list.

Build the DAC and run it at the typical corner, printing its full scale and linearity:

    make typical

Run the unit tests and the whole sign-off, as CI does:

    make test

`make test` runs `pytest`, then `signoff run` on every configuration in signoff/
(haald.toml for the DAC, ladder.toml for the drawn ladder alone), and prints
signoff/pending, the list of rows not met yet and of parts not built yet, each with its
reason. Other targets, outside CI: `make offset` (the record above), `make crossings` (the
record in the page "Crossings"), `make wires` (linearity with the ladder's wire resistance
extracted), `make flow` (the register through the stock OpenROAD flow, also run by CI as
the flow bench, see the page "Register flow"), `make blocks CORNER=tt` (block benches of the bias and the regulated cascode), `make slew` (the regulated cascode's gate slew at the four corners),
`make plots` (the datasheet's figures from the model's benches at every corner and a ripple sweep at tt, on the extracted ladder; needs matplotlib) and `make layout-image` (the layout picture).

The specification asks for the latch-up rule LU.b and the wide-metal spacing rules to be
measured by a script of the project's own as well. They are not: signoff's drc runs the
kit's KLayout deck on the drawn ladder, and that deck holds LU.b and the wide-metal rules
(M1.e, M1.f, M2.e and their TopMetal2 counterparts), so the project writes no second check
of what the sign-off command checks. The item stays on the pending list with that reason.

## Contents

| Folder | Contents |
|---|---|
| xschem/ | leaf cells; haald_ladder.sch is written by gen_ladder.py |
| spice/ | haald_core and haald (hand-written), haald_ctrl (written by gen_haald_ctrl.py from the Yosys netlist) |
| layout/ | the ladder's Magic script, the finger merge for its extracted netlist, a gradient model of its array |
| rtl/ | register RTL and its Yosys script |
| flow/ | the register's run through the stock OpenROAD flow: script, configuration, constraints |
| model/ | the DAC's real-number SystemVerilog model |
| tb/ | benches, bench surroundings, block benches, the ladder's division bench, the code staircase (written by gen_codes_gray.py), the model bench (tb/model/) and the register's bench (tb/logic/) |
| python/, tests/ | INL and DNL extraction and its tests; test inputs in tests/cases/ |
| signoff/ | configurations, the locked limits, the pending list, the planted faults, the wire-resistance record's configuration |
| doc/ | architecture, datasheet, real-number model, ladder layout, crossings, design review, design failures, figures and the scripts that draw them |
