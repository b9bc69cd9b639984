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

Every figure below comes from the schematic (xschem leaf cells with estimated wire loads,
no layout yet), from `signoff run signoff/haald.toml`, run by .ci/run in a fresh clone of this tree, at the four corners
tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 95 C) and ff_hot (1.32 V, 95 C).
The bench that made each figure is named; "worst" is over the four corners.

| Row | Limit | tt | Worst (corner) | Bench | Status |
|---|---|---|---|---|---|
| DNL, nominal | 0.8 LSB | 0.108 | 1.82 (ff_hot) | linearity | missed at ff_hot, pending |
| INL, nominal | 1.0 LSB | 0.112 | 2.43 (ff_hot) | linearity | missed at ff_hot, pending |
| Smallest step, 30 mismatch seeds | 0 LSB | 0.328 | 0.328 (tt) | linearity | met |
| INL, 30 mismatch seeds (stretch) | 0.5 LSB | 1.41 | 1.41 (tt) | linearity | missed, stretch |
| Full-scale settling | 200 ns | 425 | 4360 (ff_hot) | settling | missed, pending |
| Ripple, 50 mV at 1 MHz | 1.0 uA | 0.47 | 0.98 (ss_hot) | ripple | met |
| Ripple, 50 mV at 10 MHz (stretch) | 1.0 uA | 0.37 | 0.75 (ss_hot) | ripple | met |
| Full-scale change, IOUT 0.5 to 1.0 V | 0.5 LSB | 0.009 | 0.19 (ff_hot) | compliance | met |
| Supply current, code 128 | 0.5 mA | 0.295 | (tt only) | supply | met |
| Full scale at tt | 499.8 to 520.2 uA | 513.3 | (tt only) | function | met |
| Full scale | 484.5 to 535.5 uA | 513.3 | 510.7 (ss_hot) | function | met |
| Output loop phase margin | 45 deg | 61.6 | 61.6 (tt) | loop | met |
| Dump loop phase margin | 45 deg | 49.8 | 49.4 (ss_cold) | loop | met |
| Start-up | 20 us | 9.7 | 18.1 (ss_hot) | startup | met |
| IOUTB open against tied (project row) | 0.5 LSB | 0.001 | 0.013 (ff_hot) | open_dump | met |
| Mirror servo margin (project row) | 45 deg | 94.2 | 89.3 (ss_cold) | loop | met |
| VG servo margin (project row) | 45 deg | 82.4 | 78.5 (ss_cold) | loop | met |
| VG buffer margin (project row) | 45 deg | 87.2 | 87.2 (tt) | loop | met |
| Model against transistors | 0.25 LSB | | | model | not built, pending |
| Register bench, reset, flow, slack | | | | logic, flow | not built, pending |

The planted circuit fault (the bus reference's fast-charge switch gate left on VSS) is
caught by the startup row: 61 us at tt against 20 us.

### Bus offset sensitivity

`make offset` moves the dump loop's reference by -0.5, 0 and +0.5 mV through a source in
series with its sense pin and sweeps all codes at tt on transistors (schematic). It was run
once on this tree (`make offset`, tb/offset.spice):

| Dump reference offset | Bus difference at code 0 | DNL | INL | Smallest step |
|---|---|---|---|---|
| -0.5 mV | +0.60 mV | 0.576 LSB | 1.386 LSB | 0.490 LSB |
| 0 | +0.10 mV | 0.108 LSB | 0.110 LSB | 0.906 LSB |
| +0.5 mV | -0.39 mV | 0.552 LSB | 1.300 LSB | 0.467 LSB |

The largest |DNL| moves by about 0.46 LSB for 0.5 mV, about 0.9 LSB per mV against the
plan's 1.1, and INL by about 2.6 LSB per mV against the plan's 3.

## Use

The tools the project needs are ngspice, xschem, Yosys (with read_slang), python3 with
pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off
command. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is on the pending list.

Build the DAC and run it at the typical corner, printing its full scale and linearity:

    make typical

Run the unit tests and the whole sign-off, as CI does:

    make test

`make test` runs `pytest`, then `signoff run` on every configuration in signoff/, and
prints signoff/pending, the list of rows not met yet and of parts not built yet, each with
its reason. Other targets: `make offset` (the record above), `make blocks CORNER=tt` (block
benches of the bias and the regulated cascode), `make plots` (the datasheet's figures).

## Contents

| Folder | Contents |
|---|---|
| xschem/ | leaf cells; haald_ladder.sch is written by gen_ladder.py |
| spice/ | haald_core and haald (hand-written), haald_ctrl (written by gen_haald_ctrl.py from the Yosys netlist) |
| rtl/ | register RTL and its Yosys script |
| tb/ | benches, bench surroundings, block benches, the code staircase (written by gen_codes_gray.py) |
| python/, tests/ | INL and DNL extraction and its tests; test inputs in tests/cases/ |
| signoff/ | configuration, the locked limits, the pending list, the planted fault |
| doc/ | architecture, datasheet, design review, design failures, figures |
