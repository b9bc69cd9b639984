Architecture
============

HAALD sinks code x 2 uA plus a 1 uA keep-alive. A 64 uA reference is mirrored 1:8 into
node N1, the bottom of a MOS R-2R ladder of 33 identical sg13_lv_nmos units (W = 78 um,
L = 1.95 um) on one gate VG and one bulk VSS. Each of the eight legs is steered to OUTBUS
or DUMPBUS, and two regulated cascodes hold both buses at VBUSREF (0.2 V). Because every
unit shares its gate and bulk and both buses sit at one voltage, each ladder node halves
its current by symmetry, whatever the units' I-V curve.

This page records how the built circuit refines the plan and why.

Cells
-----

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Cell
     - Contents
   * - haald_mirror
     - Input unit and eight equal output units, each 20 fingers of 10/1 um (W/L = 200),
       which puts 64 uA in weak inversion so that every unit is near saturation at
       V(N1). A PMOS-input servo drives the input unit's gate so that its drain, the IREF
       pin, sits at V(N1); input and outputs then share Vgs and Vds. The output gates see
       the servo through 40 kohm and 38 pF (a pole near 90 kHz), and N1 reaches the servo
       through an 8 us rppd/cap_cmim filter, so a code step's dip on N1 barely moves the
       mirror gate. 10 uA from VDD.
   * - haald_ladder
     - 7 series, 8 leg, 16 switch and 2 termination units, each its own instance. The
       schematic is written by xschem/gen_ladder.py.
   * - haald_swdrv
     - Per bit, on the VG net: GO = NAND(db, db delayed) and GD = NAND(D, D delayed),
       with two long-L inverters as each delay. A switch gate rises as soon as its bit
       asks for it and falls two slow stages later, so both switches of a leg conduct
       during a change. Simulated with the ladder at tt on ideal buses, the off-going
       gate leaves VG - 0.1 V 3.2 ns after the on-going gate reaches it, and N1 dips
       4.5 mV. The driver holds no state, so every code has one DC solution.
   * - haald_regcas
     - Folded-cascode OTA (PMOS pair 300/3 um in weak inversion with its wells on the
       tail, NMOS folding sinks of 241/30 um, NMOS cascodes, cascoded PMOS load mirror)
       followed by a PMOS common-source output stage (10/0.5 um) and an NMOS pull-down
       (100/2 um, 20 uA) whose gate is coupled to the first stage's output through 1 pF,
       driving an NMOS cascode of 48/0.5 um. The output stage is compensated by 4.5 pF
       from the output cascode's gate to the folding node of the output branch (cascode
       compensation). A 0.5/4 um NMOS from VDD to the folding sinks' gate, with its gate on
       the other folding node, charges the sinks' gate at power-up. The inverting input is
       a pin of its own (SENSE), joined to the bus in haald_core.
   * - haald_bias
     - Self-biased bandgap current from diode-connected pnpMPA transistors with start-up;
       VBUSREF is that current in an rppd, filtered to an 8 kHz pole, with an NMOS
       fast-charge switch across the filter resistor released by a timer. VG comes from
       a 1/16 replica unit servoed to a drop that rises with temperature, through a
       flipped-follower buffer with 80 pF of cap_cmim and a class-AB sink, which returns
       the switch drivers' gate charge (see "VG and the
       switch drivers" below). Keep-alive sinks of 1 uA (OUTBUS) and 64 uA (DUMPBUS), bias
       sinks of 10, 10 and 5 uA, and a 10 kohm rppd bridge from OUTBUS to DUMPBUS.
   * - haald_ioutb
     - PMOS from VDD to IOUTB, gate on VSS, for an IOUTB pin left open.
   * - haald_ctrl
     - 8-bit register, asynchronous active-low reset, mapped by Yosys to eight
       sg13g2_dfrbpq_1; spice/gen_haald_ctrl.py writes its netlist.

The pins are listed in the datasheet.

Revised blocks
--------------

The first circuit missed settling at every corner and DNL and INL at ff_hot, because its
regulated cascode was a two-stage Miller OTA with a simple input pair. It slewed at about
3 V/us and lost about 20 dB of gain at ff_hot, and at code 0 the output cascode's gate fell
out of its range there. The blocks below were revised and the revision was reviewed again
before any of it was drawn. The findings of that review are in the design review, and
the budgets here already carry their fixes. Every budget applies at every corner and at
every crossing of the specification's ranges.

Regulated cascode
~~~~~~~~~~~~~~~~~

The plan for haald_regcas is a folded-cascode OTA (PMOS input pair at 0.2 V with its wells
on the tail, NMOS folding sinks, NMOS cascodes, cascoded PMOS load) followed by an output
stage whose output is the output cascode's gate. A single folded-cascode stage cannot reach
80 dB here, because an lv NMOS gives a gm/gds of at most about 84 even at L = 8 um, and its
output could not swing low enough. The output stage supplies both the gain and the range,
and lets the folded cascode's output sit near mid-supply, where its folding sinks can run
in strong inversion. It is built with a PMOS common-source output stage (10/0.5 um) and an
NMOS pull-down (100/2 um, 20 uA) whose gate is coupled to the first stage's output through
1 pF and biased through 0.5 Mohm, so the stage is class AB above about 0.2 MHz.

Two changes were made after the rebuilt OTA first ran in the whole DAC (see the design
failures):

* Start-up. The folding sinks' gate (about 75 pF of gate with their 30 um length, as
  first built) is
  charged by a 3 uA reference, so the sinks came up about 17 us after the supply ramp
  began; until then both buses sat near 0.5 V, and when the loops closed the pair's tail
  fell 0.6 V and pulled VBUSREF down through the pair's gate-to-well capacitance. A 0.5/4 um
  NMOS from VDD to the sinks' gate, whose gate is the folding node of the input branch,
  conducts while that node sits near VDD (sinks off) and leaks under 1 nA once the sinks
  hold it at 0.19 to 0.25 V (operating point of the block at the four corners). The loops
  now close while VBUSREF's fast-charge switch is still on.
* Compensation. With 3.75 pF and 5.2 kohm from the gate to the first stage's output (Miller
  compensation), that output was held to the quiet gate above about 1 MHz, so the output
  PMOS's source-gate voltage carried the supply ripple, and 50 mV at 1 MHz gave 1.87 uA of
  output ripple at ss_hot. The capacitor now goes from the gate to the folding node of the
  output branch (a low-impedance node referred to VSS), whose current reaches the first
  stage's output through the folding cascode, so the first stage's output follows VDD
  and the output PMOS's drive does not. Smaller capacitors (2 and 1.5 pF) and a resistor
  in series took the bus loops below 45 degrees.
* Folding current. In a rising slew of the gate the compensation current is drawn through
  the output branch's cascode as well as the input branch's, so both cascodes run at the
  sink current less the tail current. The sinks were raised from 161/30 um to 241/30 um
  (44 to 47 uA against a 36 to 37 uA tail at the four corners), and the capacitor from
  3.75 to 4.5 pF to hold the bus loops' margin. This took the full-scale step at tt from
  329 to 171 ns (settling bench, extracted ladder).

The bus bridge between OUTBUS and DUMPBUS is 10 kohm. At code 0 the output cascode carries
1 uA, and a 1 kohm bridge leaves the path from its gate to OUTBUS a gain of about 0.03, so
a step to code 0 crept for 392 to 639 ns; 10 kohm keeps the code-0 margin and brought that
step to 61 to 115 ns.

With a 48/0.5 um cascode from a 0.2 V bus, the gate must reach these voltages (kit model,
single device, drain at 1.0 V):

.. list-table::
   :header-rows: 1

   * - Cascode current
     - ff, 95 C
     - fs, 95 C
     - ss, -20 C, 1.08 V
   * - 1 uA (code 0)
     - 0.18 V
     - 0.20 V
     -
   * - 3 uA (code 1)
     - 0.22 V
     - 0.24 V
     -
   * - 511 uA (code 255)
     -
     -
     - about 0.74 V

The edge of the OTA's output range is the output voltage at which its DC gain falls 6 dB
below its own peak (the plan first took the edge at 80 dB, which this OTA never reaches).
The gate must lie at least 50 mV inside that range at codes 0 and 255, so the range
reaches 0.13 V at ff_hot and 0.79 V at 1.08 V. The output cascode may be resized to centre
the span.

.. list-table::
   :header-rows: 1

   * - Figure of haald_regcas
     - Budget
   * - DC gain, at the gate voltages of codes 0 and 255
     - at least 80 dB
   * - output slew into the gate
     - at least 20 V/us both ways, 50 V/us as the target
   * - supply current
     - at most 100 uA
   * - offset, sigma
     - at most 0.1 mV (0.05 mV as the target for the stretch row)
   * - phase margin of each bus loop
     - at least 45 degrees at every code, 60 degrees as the target

Four budgets are not met by the circuit in the tree. Its DC gain is 65 to 75 dB at the gate
voltages of codes 0 and 255 over the four corners (regcas_dc block bench, schematic), so a
range with edges at 80 dB would be empty. The Miller-compensated
circuit with 161/30 um sinks gave 83 to 88 dB and at least 97 mV inside its 80 dB edges;
the larger sinks that settling needs triple the folded branches' current (about 27 uA
against 9 uA) and lower their output resistance. A 20/1 um output PMOS gave 1 dB more at
ff_hot, and a load mirror with twice its length gave less. The linearity rows, which the
gain serves, are met with DNL of at most 0.149 LSB and INL of at most 0.176 LSB (signoff run,
extracted ladder). The slew
is 3.4 to 7.6 V/us in the settling bench (4.4 to 5.3 V/us rising and 3.3 to 5.5 V/us
falling in the regcas_slew block bench, schematic), because the compensation capacitor is charged by
the first stage's current, and 20 V/us would take about 180 uA per OTA. The offset is
263 uV sigma (40 seeds of a block bench), with a mean of 395 uV that both OTAs share, because
a load mirror large enough for 100 uV costs the loop its margin. The design review records
each.

The regcas_dc block bench now takes the output range's edges 6 dB below the OTA's own peak
gain (69 to 75 dB over the four corners): the range spans 0.090 to 0.889 V at ss_cold and
0.165 to 1.082 V at ff_hot, and the gate voltages of codes 0 and 255 lie at least 99 mV
inside it (ff_hot, code 0; block bench, schematic). The whole DAC holds both OTAs' output devices at
least 50 mV above the kit model's saturation voltage at codes 0 and 255 (project row
output_headroom; 86 mV at ff_hot, the output loop's pull-down at code 0; loop_inner bench,
extracted ladder).

The compensation capacitor's lower plate is a pin of its own (COMP), so that the loop_inner
bench can open the loop inside each OTA between the capacitor and the folding node. That loop
has 30 to 44 degrees at codes 0, 128 and 255 over the four corners (loop_inner bench,
extracted ladder), short of 45, because the
gate, the folding node and the first stage's output form a lightly damped mode near
90 MHz (the bus loops' gain shows it as a peak of -8 to -10 dB at 112 MHz, loop bench,
extracted ladder).

A redesign that slews the gate both ways (a class-AB output stage on a floating control,
a slew detector with a dead zone into the folding nodes, and a minimum output current beside
the cascode) met settling at ss_hot in 166 ns but broke start-up, the operating point at tt
and this inner loop. It is recorded with the design failures and was reviewed (design
review, R29 to R35); the circuit above is the one in the tree.

Settling leaves 120 ns for the loops' linear settling, so slew alone would need only
about 8 V/us. The higher figure is set by N1. While the gate slews, the bus and N1 dip,
and the dip reaches the mirror (below), so the dip area of N1 is held to 0.8 mV us.
A single stage would have to trade slew against crossover (slew over crossover is fixed
by the pair's gm/Id), which is one more reason for the output stage.

The offset budget follows from the monotonic row: the DNL at code 128 moves about 1.1 LSB
per mV of bus difference, so two OTAs at 0.1 mV each give 0.16 LSB sigma, inside the
plan's 0.23 LSB. The stretch row inl_mismatch needs about 0.05 mV each, at 2.6 LSB of INL
per mV of bus difference (make offset on the first circuit; 2.1 LSB per mV on this one, and a linear ladder gives 3.0), which would take about
100,000 um2 of gate per OTA and is not pursued. A 30-seed run prints the bus difference at
codes 0 and 255 beside INL. A dump loop that follows OUTBUS would halve the offset
variance, but it takes the ladder and the bus bridge out of the output loop's load at
codes 0 and 1, so it is not used.

VG and the switch drivers
~~~~~~~~~~~~~~~~~~~~~~~~~

The switch drivers stay on the VG net, so an on switch sees exactly VG and needs no offset
budget. A driver rail of its own would add its buffer's offset to every switch (1 mV moves
mid-scale DNL by about 0.08 LSB) and would still have to recover from the same charge in
the same time. The drivers draw 4 to 9 pC from VG in a full-scale step, and the VG buffer
must return it within 80 ns to 2.5 mV. The buffer's follower can pull VG down with only
about 30 uA, so a class-AB sink is added: a small PMOS follower copies the rise of OGATE
through 0.3 pF onto the gate of an NMOS sink at VG (2 x 4/0.5 um), which draws 4 to 10 uA at
rest and over 100 uA while the buffer pulls VG down. The 33 unit gates (about 76 pF) also
couple VG to the channel, so bus and N1 excursions move VG, and a stiffer VG turns that
capacitance into load on the buses. A larger reservoir (160 pF) was tried and took the dump
loop's margin at code 0 below 45 degrees, so VG keeps 80 pF.

The first cut servoed the replica unit to a fixed V_L of about 75 mV set by an rppd. At
ss_hot that needs VG of about 0.97 V, above the 0.90 V ceiling, so VG clamped there (and
at ff_hot) and followed the supply. The servo's target becomes a voltage that rises with
temperature, from about 70 mV at -20 C to about 90 mV at 95 C, set by a ratio of
resistors from the bias core's PTAT current. At code 255, VG stays between 0.739 and
0.847 V and N1 between 0.094 and 0.115 V over the four corners, and the smallest overdrive of
the ladder units is 0.247 V at ss_cold (linearity bench, extracted ladder), so N1 sits 6 mV
under the plan's 0.10 V floor at ss_hot while the mirror ratio stays within its row.

Mirror
~~~~~~

At V(N1) the first cut's mirror units run below saturation, so their output conductance
(1.25 mS at tt, 2.3 mS at ss_hot) is three to six times the ripple allocation, their large
gate-drain capacitance couples a dip of N1 straight into the filtered gate (5 mV at tt),
and the drain servo carries the dip into the gate a second time. The mirror must keep the
output's error after a step within 0.25 LSB 200 ns after it for an N1 dip of 0.8 mV us, at
every corner, and its output conductance within the ripple allocation. Its ratio error,
I(N1) against 8 I(IREF), stays within 0.5 % at every corner with V(N1) down to 0.10 V.
The settling bench prints the mirror gate's largest excursion after each step.

Settling
~~~~~~~~

The 200 ns settling time is budgeted as register and driver 15 ns, slew of at most 0.37 V
at 20 V/us 19 ns, linear settling of both loops to 0.1 % 120 ns, with VG back within 2.5 mV
by 80 ns.

Loop probes
-----------

Every feedback loop in the core senses on a pin of its own: the two regulated cascodes
(SENSE), the loop inside each regulated cascode (COMP, the compensation capacitor's lower
plate, against FOLD, the folding node), the mirror servo (ISENSE), the VG servo (VGSENSE)
and the VG buffer (OGATE against NXG). spice/haald_core.spice wraps haald_core_open and
joins each pair with a shared net, so the product contains no element between them. The
loop bench (and loop_inner, for the loops inside the regulated cascodes) instantiates
haald_core_open and inserts a Middlebrook double-injection probe (a 0 V source and an AC
current source) at each pair in turn.

Benches
-------

Every bench is a plain ngspice deck under tb/ with the plan's surroundings in
tb/fixture.spice: a 64 uA reference with 10 Mohm and 0.5 pF across it from its own supply,
the driver's diode-connected sg13_lv_pmos (100/0.5 um) with 1 pF at IOUT from its own
supply, IOUTB on its own supply, and digital inputs through 200 ohm. The four supplies at
the corner's voltage are in tb/supplies.spice (the ripple, function and model decks keep
their own), and tb/optran.spice holds the operating point's transient fallback, which every
deck that starts from an operating point includes.

* linearity steps haald_core through the 256 codes in a transient, in Gray order, holding
  each code 10 us (tb/codes_gray.spice). A DC sweep needs gmin stepping at nearly every
  code with this bias and takes about an hour, while every slot of the staircase ends at
  its DC point (checked against operating points at codes 0 and 16 to 20 with 20 us slots).
  The product code in python/haald_lin turns the sweep into DNL, INL and the smallest step.
  The slots were 20 us until the model bench joined CI; halving them took a run at tt from
  about 290 s to 217 s, since most of the time goes to the code edges. Single runs of
  signoff sim at each corner with 10 us slots, against CI's runs of the same circuit with
  20 us slots, moved single codes by at most 0.048 LSB at tt, 0.055 at ss_cold, 0.063 at
  ss_hot and 0.096 at ff_hot (standard deviation 0.008 to 0.024 LSB), with no trend in the
  size of the bit that had just switched; ngspice's relative tolerance of 1e-4 on a 500 uA
  current is 0.025 LSB. DNL and INL moved by at most 0.014 LSB. Slower code edges of
  100 ns and 1 us stopped with "timestep too small" at the bandgap's PNP. The deck also sets
  ngspice's xmu to 0.3 (0.5 is plain trapezoidal), which damps the ringing after each edge:
  a run at tt took 25667 time points instead of 27270, and single runs at each corner
  moved no code by more than 0.024 LSB at tt, 0.034 at ss_cold, 0.035 at ss_hot and 0.049
  at ff_hot (standard deviation 0.004 to 0.014 LSB), and DNL and INL by at most 0.010 LSB.
  Raising trtol instead (10, 20, 50) moved the DNL at tt by 0.012 to 0.11 LSB, and was not
  kept.
* settling clocks codes 0, 255, 0, 255 through the register, each held 10 us, and judges
  each step against the mean of the last microsecond of its hold. It prints both cascode
  gates' rates between 10 % and 90 % of each full-scale step, which include the loops'
  linear settling, and the bus difference 100, 150 and 200 ns after each edge. Two more
  steps follow, 127 to 128 and 0 to 1, whose settling times (settle_code128_ns,
  settle_code1_ns) are printed but not judged by the settling row.
* function powers the whole DAC up in 10 us, releases reset at 30 us and loads codes 0,
  128 and 255; fs_ua is the mean over the last microsecond of a 10 us hold.
* open_dump compares a DAC whose IOUTB is open with one whose IOUTB is tied, at codes 1,
  128 and 255. Its row is the project's own (at most 0.5 LSB).
* loop, ripple, compliance and supply follow the plan's bench table.
* startup ramps every supply from 0 V in 10 us with the register in reset, and times VG and
  VBUSREF to 1 % of their final values. It does not read the output current.
* tb/offset.spice, run by `make offset`, moves the dump loop's reference by -0.5, 0 and
  +0.5 mV through a source in series with its sense pin, outside CI.
* model runs two short block decks of haald_core for the real-number model's parameters,
  sweeps the model in Icarus, and compares its INL with the transistors' staircase, the
  linearity bench's run in two halves side by side, at tt for model_agreement;
  model_corners is the same without the staircase, at every corner for the model's own
  rows (page "Real-number model").
* tb/plots/ripple_sweep.spice, run by `make plots`, repeats the ripple bench from 100 kHz
  to 50 MHz at tt for the datasheet, outside CI.
* logic is the register's self-checking bench in Icarus around rtl/haald_ctrl.sv and the
  model, with a reset test.
* tb/blocks/ holds block benches of haald_bias and haald_regcas, run by
  `make blocks CORNER=tt`.

Layout
------

The ladder, its termination and its switches are drawn by layout/haald_ladder.tcl and
described in the page "Ladder layout". Every bench of the whole DAC simulates the extracted
ladder with its wiring capacitance, and the other cells from their schematics. The other
cells are not drawn yet.

Project rows
------------

signoff/haald.toml adds rows of the project's own to the locked ones: open_dump,
stability_mirror, stability_vg_servo and stability_vg_buffer (each at least 45 degrees,
every corner), monotonic_nominal (the smallest step of the linearity sweep at least 0 LSB
at every corner on nominal devices, since the locked monotonic row covers typical only)
and ladder_overdrive (the smallest vgs - vth of the 33 ladder units at codes 0 and 255,
at least 0.2 V at every corner). The real-number model's own full scale, DNL and INL
(model_full_scale, model_dnl, model_inl) are held to the specification's limits for the
DAC at every corner, so that a slip which moves the model and the transistors together
still fails a row.
