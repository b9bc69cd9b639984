Design failures
===============

Each entry is a failure met while the first cut was simulated, with its cause and the fix.
Figures come from the bench runs made at the time, on the schematic, at tt unless a corner
is named.

Mirror servo through a cascode ran out of swing
-----------------------------------------------
The first haald_mirror held its input drain at V(N1) through an NMOS cascode whose gate
came from a PMOS-input amplifier. With both inputs near 0.12 V the pair's tail sat near
0.55 V, so the amplifier could not lift the cascode gate far enough, and the input drain
stayed 10 to 30 mV below N1. The ratio was 8.12 at tt and 8.69 at ff_hot (block bench,
N1 held at 0.125 V). The servo now drives the input unit's gate and holds the input drain,
which is the IREF pin itself, at V(N1); no cascode is needed.

Mirror servo offset from its own load
-------------------------------------
With a 2 um wide diode load the amplifier's mirror node sat about 0.15 V above its output,
which gave 10 to 13 mV of systematic offset and a 2 to 6 % ratio error over the corners.
The load devices now run at the same current density as the mirror units, so the diode
voltage tracks the output level, and the pin sits within 1.5 mV of N1 at every corner.

Output loop unstable at code 0
------------------------------
At code 0 no leg is on OUTBUS, so the bus is loaded only by the 1 uA cascode and its own
capacitance, and the bus pole falls under the loop's crossover: 9.9 degrees of margin at
tt (loop bench). A 1 kohm rppd bridge between OUTBUS and DUMPBUS in haald_bias loads the
bus at every code and carries almost nothing at equal bus voltages. The margin at code 0
became 86.7 degrees. The bridge was later raised to 10 kohm (see the creep after a step to
code 0 below); the code-0 margins are now 63.0 to 70.7 degrees on the output loop and 50.5
to 57.7 degrees on the dump loop (loop bench, extracted ladder).

VDD coupled into VBUSREF through the OTA input wells
----------------------------------------------------
The regulated cascode's input pair had its wells on VDD. The well-to-gate capacitance of
both pairs coupled the supply into the high-impedance VBUSREF node: 2.3 mV of VBUSREF
ripple and 1.42 uA of output ripple for 50 mV at 1 MHz, and 65 us of VBUSREF start-up
because the ramp dragged the filtered node along. The wells now sit on the pair's tail.
Output ripple fell to 0.51 uA and VBUSREF settles within 1 % 0.8 us after the ramp.

Antenna diodes as bandgap diodes
--------------------------------
The first haald_bias built its reference from forward-biased dpantenna diodes. The kit
models them for reverse bias only, and a transient stopped with "timestep too small" in
one of them. They are now diode-connected pnpMPA transistors, the kit's device for a
bandgap, and the output divider was trimmed by 3 % to bring VBUSREF back to 0.200 V.

DC code sweep too slow to run
-----------------------------
A DC sweep of haald_core needed gmin stepping at almost every code, because Newton fails
when the switch drivers flip while the class-AB VG buffer holds VG. One sweep took about an
hour. The linearity bench now holds each code in a transient (20 us then, 10 us now),
stepping in Gray order so one driver changes at a time; each slot ends at its DC point. At
codes 16 to 20 the staircase agreed with DC operating points to the six printed digits, and
the first slot agrees with the operating point to within 0.1 pA. A sweep took under 3
minutes on the first circuit; with the folded-cascode regulated cascodes it takes about
4 minutes with 10 us slots.

Ripple over 1 uA at ss_hot
--------------------------
With the pair wells fixed, the 1 MHz ripple was still 1.02 uA at ss_hot and 0.99 uA at
ff_hot. VG carried 1.3 to 1.7 mV of the 50 mV supply sine, half of it already on the
servo's output, which drives the follower's gate, and VG couples into the ladder through
the unit gates. 5 pF of cap_cmim from that node to VSS brought the figure to 0.98 uA at
ss_hot and 0.94 uA at ff_hot (ripple bench). The VG servo's margin fell from 86 to 79
degrees at ss_cold, and start-up at ss_hot went from 18.7 to 18.1 us.

Two-stage Miller OTA in the regulated cascode
---------------------------------------------
The first regulated cascode was a two-stage Miller OTA with a simple input pair. It slewed
at about 3 V/us, lost about 20 dB of gain at ff_hot, and could not pull the output
cascode's gate below about 0.24 V, where the cascode needs 0.23 V at code 0. At ff_hot the
code-0 current was 4.94 uA, the 0 to 1 step was -0.24 LSB, DNL 1.82 LSB and INL 2.43 LSB
(linearity bench, schematic). The OTA is now a folded cascode with a PMOS common-source
output stage and a class-AB pull-down. DNL at ff_hot is 0.149 LSB, INL 0.108 LSB and the
code-0 current 1.23 uA (linearity at ff_hot, signoff sim, schematic).

Cascoded load of the folded cascode in triode
---------------------------------------------
Load mirrors of 4/10 and 10/10 um ran at 0.45 V of overdrive, which pushed the load
cascodes into triode and left 11 mV of bus error in the block bench. The load is now a
wider, lower-overdrive mirror (16/2 um, later 32/2 um).

Slew boost by a cross-coupled pair
----------------------------------
A cross-coupled pair on the folding nodes raised the rise rate to 27 V/us in the step
bench, but its gm acts as a negative resistance. The DC gain jumped to about 118 dB, the
output-range measurement broke and the offset rose to 277 uV (40 seeds). It was removed.

Voltage injection read the bus loop high
----------------------------------------
The regulated cascode's first block loop bench opened the loop by voltage injection at
SENSE. The input pair's 13 pF gate loads the bus, and the bench read about 35 degrees more
than double injection at code 255. tb/blocks/regcas_loop.spice now uses double injection.

Output loop crept after a step to code 0
----------------------------------------
At code 0 the output cascode carries 1 uA, about 30 uS of gm, against the 1 kohm bridge to
DUMPBUS. The path from the cascode gate to OUTBUS then gains only about 0.03, and every mV
of bus difference is 1 uA of output current. After a 255 to 0 step the output took 392 ns
at tt and 639 ns at ss_hot to come within 0.5 LSB (settling bench, schematic). With the rebuilt
OTA, a 10 kohm bridge kept the code-0 margin (68.6 degrees at tt, loop bench) and brought
that step to 61 ns at tt and 115 ns at ss_hot (settling bench, schematic). It left with the
rebuilt OTA (below).

Regulated cascode currents doubled
----------------------------------
To speed the step to code 255, the first stage's tail and folding sinks were doubled (74
and 54 uA) with 4.5 pF of Miller capacitance. That step came down to 183 ns at tt and
275 ns at ss_hot, but DNL rose to 0.32 LSB at tt and 0.71 LSB at ss_cold, with the large
steps at scattered codes rather than at carries (linearity bench, schematic), and the
ss_cold, 1.32 V crossing reached 0.86 LSB. The same circuit with the original currents
gave 0.13 LSB at ss_cold, so the change was reverted. Doubling the output stage as well
(MO 20/0.5 um, MN2 200/2 um) took the loop bench at tt to 33.7 degrees on the output loop
and 30.5 degrees on the dump loop.

Rebuilt regulated cascode delayed start-up
------------------------------------------
With the rebuilt OTA (10 kohm bridge, new mirror and VG sink, extracted ladder), the whole
DAC met DNL, INL and the smallest step at all four corners (0.136 LSB, 0.104 LSB and
0.958 LSB at ff_hot), but failed four rows that the first cut meets (signoff run,
extracted ladder). Start-up took 34.8 to 55.4 us against 20 us. The folding sinks' gate
carries about 75 pF (two 161/30 um sinks) and was charged by a 3 uA reference, so both
buses sat near 0.5 V until about 17 us after the supply ramp began. When the loops closed,
the input pair's tail fell from 1.18 to 0.50 V and pulled the reference node 80 mV low
through the pair's gate-to-well capacitance, and the fast-charge switch opened before the
node had recovered, so VBUSREF settled through its 20 us filter (startup bench at tt,
waveform). A 1/1 um NMOS from VDD to the sinks' gate, driven by the input branch's folding
node, now charges that gate while the sinks are off. Start-up became 4.6 us at tt and
4.9 to 7.6 us at the other corners (startup bench, extracted ladder), and the compliance
bench at tt converged to 0.00075 LSB. The device was later lengthened to 0.5/4 um to cut
its leak at ff_hot (see the design review), which gives 9.8 us at ss_cold.

Supply ripple through the Miller capacitor
------------------------------------------
With start-up mended, the rebuilt OTA still read 1.87 uA of ripple at 1 MHz and 1.41 uA at
10 MHz at ss_hot (ripple bench, extracted ladder). The 3.75 pF Miller capacitor held the
first stage's output to the quiet cascode gate, so that output carried only half of the
50 mV supply sine and the output PMOS's source-gate voltage carried the rest (24.5 mV at
the first stage's output, 4.3 mV on the cascode gate, 3.0 mV on OUTBUS). Four changes were
run at ss_hot:

#. The pull-down's coupling capacitor removed: 3.41 uA, worse, so the coupling stays.
#. The Miller capacitor split, half onto the output branch's folding node: 1.30 uA, and
   the dump loop at tt fell to 44.2 degrees.
#. The whole capacitor onto the folding node in series with the 5.2 kohm resistor: the bus
   loops lost their margin (below 0 degrees at tt).
#. The whole capacitor onto the folding node (cascode compensation): 0.77 uA at 1 MHz and
   0.61 uA at 10 MHz, with 48.2 to 72.8 degrees on the bus loops.

The fourth was kept. Smaller capacitors onto the folding node (2 and 1.5 pF) took the bus
loops below 20 degrees at tt.

Operating point lost at ss_cold
-------------------------------
With cascode compensation the loop bench at ss_cold read a loop gain of -56 dB at code
128, because the operating points at codes 128 and 255 failed gmin and source stepping and
ngspice's transient fallback stopped after its default 10 us, before the start-up timer and
VBUSREF's filter had settled (OUTBUS at 0.33 V, DUMPBUS at 0.18 V). The DC equations are
those of the Miller-compensated circuit, whose operating point had converged, so the
failure is numerical. Every bench that starts from an operating point now sets the
fallback to 40 us, which gave OUTBUS and DUMPBUS within 0.2 mV of VBUSREF at both codes.

Settling bench timed the start-up at ss_cold
--------------------------------------------
With the extracted ladder the DAC's DC operating point did not converge at ss_cold, and
ngspice fell back to a transient operating point. The start-up timer then released the
fast-charge switch during the bench's first steps, and the settling bench read 4.9 us for
the second step to code 255 (signoff run, extracted ladder). The bench now holds code 0 for
30 us before its first clock edge. It then read 263 ns at ss_cold (signoff sim, extracted
ladder). Once every bench set the transient fallback to 40 us (see "Operating point lost at
ss_cold"), the hold was cut to 12 us to save CI time.

Mirror units below saturation
-----------------------------
The first mirror's 40/2 um units ran below saturation at V(N1) (gds/Id 2.4 to 4.5 /V), and
a step's dip on N1 reached the mirror gate through the servo's 2 us filter. At ss_hot and
ff_hot the output stayed 1.3 to 2 uA high for about 5 us after a full-scale step, and the
mirror's ratio error was 0.72 % at ff_hot. The units are now 20 fingers of 10/1 um in weak
inversion, and N1 reaches the servo through an 8 us filter. The ratio error is 0.018 to
0.181 % over the corners and the output is within 0.22 to 0.45 uA 1 us after a step
(linearity and settling benches, schematic).

VG clamped at the hot corners
-----------------------------
The VG servo held the replica at a fixed V_L of about 75 mV. At ss_hot that needs VG of
about 0.97 V, above the buffer's 0.90 V ceiling, so VG clamped at 0.867 V at ss_hot and
ff_hot and followed the supply. The target now rises with temperature, from a resistor
ratio on the bias core's PTAT current (72 mV at ss_cold, 92 mV at ss_hot), and VG sits
between 0.739 and 0.847 V (linearity bench, schematic).

VG recovery after a full-scale step
-----------------------------------
The switch drivers take 4 to 9 pC from VG in a full-scale step, and the VG buffer's
follower could pull VG down with only about 30 uA. Three changes were tried (VG block
bench, tb/blocks/bias_step.spice, with both buses dipped 16 mV for 50 ns):

#. A sink gated from the follower's drain node. Recovery at tt stayed 139 to 171 ns,
   because the follower's cascode never cuts off and that node rose only 46 mV.
#. A sink coupled straight from OGATE through 0.4 pF. OGATE carries only about 100 fF, so
   the load slowed the buffer and the block recovery at tt went from 12 to 51 ns with
   ideal buses.
#. A 160 pF reservoir with a 32 uA bleed. Block recovery became 17 to 67 ns, but the dump
   loop's code-0 margin at tt fell to 44.0 degrees, so it was reverted.

The built sink copies OGATE through a small follower and 0.3 pF onto a 2 x 4/0.5 um NMOS at
VG. In the block bench VG is back within 2.5 mV in 75 to 78 ns at every corner. In the whole
DAC the recovery follows the buses, because the ladder's 76 pF of gate capacitance couples
VG to the channel (see settling below).

With the regulated cascode in the tree the drivers pull VG down 22 to 55 mV in a
full-scale step, and VG is back within 2.5 mV after 104 to 132 ns at tt and 98 to 195 ns
over the four corners (settling bench, extracted ladder), so the 80 ns target of the
design review's case C2 is not met.

Regulated cascode offset
------------------------
The offset budget of 0.1 mV sigma per OTA was not met. A 40-seed run of the block
(tb/blocks/regcas_offset.spice) gave 212 uV (263 uV with the later 241/30 um sinks), and a
Pelgrom estimate from the kit's constants 187 uV, most of it from the PMOS load mirror.
Load mirrors large enough for 100 uV (30/7.5 um) put a pole near 2.5 MHz and cost the loop
its margin (39 to 47 degrees), so speed and margin were kept. The monotonic row, judged on
30 seeds, decides whether the offset is small enough.

Regulated cascode gain below 80 dB
----------------------------------
With the folding sinks raised to 241/30 um for settling, the regcas_dc block bench read 65
to 75 dB at the gate voltages of codes 0 and 255 over the four corners, against the plan's
80 dB, and the output range it takes at the 80 dB edges came out empty. The folded
branches now carry about 27 uA instead of 9 uA, which lowers their output resistance.
Two changes were run at ff_hot, the lowest corner: a 20/1 um output PMOS in place of
10/0.5 um gave 66.2 to 69.7 dB (1 dB more), and the load mirror at twice its length with
longer load cascodes gave 64.7 to 66.0 dB. Neither was kept. The linearity rows, which
the gain serves, are met at every corner (DNL at most 0.143 LSB, INL at most 0.177 LSB,
linearity bench, extracted ladder).

Full-scale settling misses 200 ns
---------------------------------
The settling row is still missed. Attempts, each on the schematic with the settling
bench:

#. First cut, two-stage Miller OTA: 214 to 425 ns at tt, up to 4.36 us at ff_hot.
#. Quasi-floating gate on the second stage's pull-up: loop margins rose, settling did not
   change, because the first stage's slew limit remained.
#. Folded-cascode OTA with a class-AB output stage, new mirror and VG sink: 273 to 390 ns
   at tt. The step to code 0 crept (see above). This OTA did not land (see above).
#. 10 kohm bus bridge: steps to code 0 in 61 to 115 ns, steps to code 255 in 201 ns
   (ff_hot) to 346 ns (ss_hot).
#. First-stage currents doubled with 4.5 pF of Miller capacitance: steps to code 255 in
   183 ns at tt and 275 ns at ss_hot, but DNL rose to 0.71 LSB at ss_cold, so it was
   reverted to the fourth attempt. With the fourth attempt and the extracted ladder the
   signoff run read 195 ns at tt, 193 ns at ff_hot and 321 ns at ss_hot.
#. Cascode compensation of 3.75 pF with the start-up device (both above): 329 ns at tt,
   338 ns at ss_cold, 341 ns at ss_hot and 275 ns at ff_hot. The step to code 255 rang at
   about 10 MHz for 200 ns with the output swinging 200 uA (tt waveform). During the
   gate's rising slew the compensation current is drawn through the output branch's
   cascode as well, and the sinks carried less than the 37 uA tail, so both folding
   cascodes could nearly cut off (design review, R26). Larger sinks removed the ringing.
#. Folding sinks of 241/30 um (44 to 47 uA over the corners, operating point of the block)
   with 4.5 pF: 171 ns at tt, 139 ns at
   ss_cold, 170 ns at ff_hot and 300 ns at ss_hot, with 50.5 degrees on the dump loop at
   ff_hot. Sinks of 290/30 um, about 1.5 times the tail, took the dump loop at ff_hot to 44.0
   degrees and settling to 219 ns at tt and 358 ns at ss_hot; 0.5 pF from the first
   stage's output to VDD on top gave 41.8 degrees and 368 ns at ss_hot; and 241 um sinks
   with 3.75 pF gave 44.3 degrees at ff_hot. A 0.7 pF coupling capacitor in the
   pull-down, with 3.75 pF, gave 287 ns at tt.

The sixth and seventh attempts ran with the extracted ladder. The seventh is the circuit in
the tree, and ss_hot stays above 200 ns.


Class-AB regulated cascode with a slew detector
-----------------------------------------------
The seven attempts above tuned the folded cascode as it stands. Three attempts then changed
its design, to slew the gate both ways (design review, D1). None of them is in the tree.
Each was run with the cell replaced in the whole DAC, on the extracted ladder with the other
cells from their schematics: attempts 2 and 3 by hand runs of the decks that signoff sim
writes for the settling bench, and attempt 3 finally through signoff sim itself. The
regcas_slew block bench (make slew, schematic: the bus forced 100 mV either side of VBUSREF,
the gate's rate between 0.4 and 0.7 V) reads 4.4 V/us rising and 3.3 V/us falling at ss_hot for the
circuit in the tree (4.4 to 5.3 and 3.3 to 5.5 V/us over the four corners).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Rising, ss_hot
     - Falling, ss_hot
     - Rising, four corners
     - Falling, four corners
   * - 1
     - 4.4 V/us
     - 3.0 V/us
     - 4.4 to 5.4 V/us
     - 3.0 to 4.8 V/us
   * - 2
     - 7.1 V/us
     - 3.6 V/us
     - 7.1 to 13.1 V/us
     - 3.6 to 7.8 V/us
   * - 3
     - 10.1 V/us
     - 3.4 V/us
     - 10.1 to 17.8 V/us
     - 3.4 to 6.1 V/us

None reaches the 20 V/us of the plan in either direction at ss_hot.

#. Floating class-AB control in the output branch (PMOS pull-up on its upper node, NMOS
   pull-down on the NMOS cascode's drain). That drain must stay 0.35 to 0.4 V above VSS
   for the folding sink and the cascode below it, while the pull-down's Vgs at 10 uA is
   0.2 to 0.33 V at ff_hot. In the regcas_dc closed-loop block circuit the folding cascode
   ran 51 mV into triode at ff_hot and the bus error grew to 1.7 mV (0.87 mV for the circuit
   in the tree). It was not taken to the whole DAC.
#. Slew detector alone, the AC-coupled pull-down kept. A 20 uA PMOS pair on SENSE and VREF
   feeds each drain against a 14 uA threshold, and the excess is mirrored 20 times into
   extra sinks on the folding nodes, with a PMOS source into the first stage's output and
   an NMOS on the gate for the falling direction. Settling at ss_hot was 221 ns (236 to
   296 ns without the extra falling devices or with a higher threshold). The output gate
   rose at up to 22 V/us 40 to 50 ns after the edge but overshot to 0.739 V against its
   final 0.712 V when the detector released (+31 LSB 50 ns after the edge), and the dump
   loop's own tail remained: it crosses 0 dB at 3.0 MHz at code 255 at ss_hot (loop bench).
#. Class-AB output stage hung from the first stage's output (the floating pair with its own
   6 uA sink and a copy on the diode side, translinear stacks for 10 uA at rest, 0.2 pF
   across the pair), the detector of the second attempt into both folding nodes only, and
   a 0.2 to 0.35 uA device beside the output cascode so that IOUT keeps most of the
   keep-alive while the gate recovers from a step to code 0. Settling was 166 ns at ss_hot,
   155 ns at ff_hot and 187 ns at ss_cold (signoff sim), so the row would have been met
   there, but it broke rows that the tree meets: start-up, the mirror ratio, and settling
   at tt. At tt the operating point failed, and the transient fallback left VBUSREF 45 mV
   low, so the output crept for tens of microseconds (settling 8380 ns, mirror ratio
   5.85 %). Start-up took 20.9 us at tt and
   42.1 us at ss_cold (5.9 and 9.8 us in the tree), because the detector acts on the large
   errors while the supply ramps and the loops' swings pull VBUSREF after its fast-charge
   switch has opened; without the detector's output devices it took 11.2 us at ss_cold. The
   detector's output devices leak 2.2 uA per side at ff_hot (L = 0.5 um), which carries
   the bus error to the folding nodes and took the dump loop at code 0 to 45.1 degrees at
   ff_hot; 0.13 um devices leak twenty times less but could not be turned on at ss_hot,
   where the detector's drain can rise to only about 0.45 V with the bus at 0.09 V. The
   loop inside the OTA had 28 to 35 degrees (17 to 24 without the 0.2 pF), against 33 to 40
   for the tree's circuit (double injection at the compensation capacitor, block circuit).
   INL rose to 0.33 LSB at ff_hot and the supply current at tt to 0.490 mA.

The circuit in the tree therefore keeps the AC-coupled pull-down, and the settling row stays
missed at ss_hot. A whole-DAC run with the regulated cascodes replaced by a single-pole
behavioural transconductor of the same gm and 4.5 pF, a bench experiment outside the
product, settled in 160 ns at ss_hot with a 40 uA output limit and in 151 ns with 200 uA,
and in 152 ns with twice the gm. In the fastest of them the buses agreed within 1 mV 80 ns
after the edge, while VG stood 7.7 mV above its final value and the output was still 4.4 LSB
off, so a settling time of 150 ns needs a faster VG recovery as well as a faster OTA.

PMOS fingers wider than 10 um
-----------------------------
The first detector's 80/4 um tail, drawn as one finger, carried 1.6 uA where 20 uA was
expected. In the kit's model a sg13_lv_pmos finger wider than about 10 um carries far less
current than its width suggests (at ss_hot and the same bias, 1.6 uA for one 80 um finger,
2.5 uA for one 10 um finger and 20 uA for eight 10 um fingers; single-device runs). Every
new PMOS of the attempts above has fingers of 10 um or less. In the tree the regulated
cascode's tail (160 um in 8 fingers), input pair (300 um in 15) and load mirror (16 um in
one) have wider fingers; the benches measure them as drawn, and each matches its partner of
the same drawing.


Model sections taken from code 0
--------------------------------
The model's first sections were each bit alone against code 0. The current at code 0 sits
about 0.1 uA below the line through the other codes, so every section carried that offset,
the sum of the sections came out 0.31 LSB above the code-255 current, and the model's INL
differed from the transistors' by 0.186 LSB at code 192 (model bench, extracted ladder).
The sections are now code 85 with each bit flipped in turn, against code 85, and the
difference is 0.085 LSB.

Output conductance from a stepped load supply
---------------------------------------------
A 0.3 V step on the load's supply under code 255 left the output current about 2 uA low
20 us later, which read as -6.5 uS, because the step kicks the bus reference's filter
(model bench, tt). A DC sweep with three points, started from a fresh operating point at
code 255, read 40.6 uS at ss_cold, because that operating point landed on another solution
(V(IOUT) 15 mV off the one that a fine sweep reaches). The load's supply now ramps over
20 us and is held 40 us, and the conductance reads 14.4 to 35.1 nS over the corners, near
the compliance bench's 17 to 38 nS.

Ripple bench ran its 10 MHz case at 1 MHz
-----------------------------------------
The ripple bench moved its five supply sines to 10 MHz with ``alter @$source[sin]`` in a
foreach loop. ngspice does not expand the variable in that form and leaves the sources as
they were without an error, so every "10 MHz" figure until now (0.345 uA at tt and 0.476 uA
at ss_hot in the results, 1.41 and 0.61 uA in "Supply ripple through the Miller capacitor")
was the 1 MHz response read over 1.2 to 1.5 us. Found while drawing the datasheet's ripple
sweep, whose values followed the measuring window rather than the frequency; a short deck
with three sources showed the sources still at 1 MHz after the loop and at 10 MHz with
``alter $source sin = [...]``. The bench now uses that form and also prints the supply's
own period at 10 MHz (supply_period_10mhz_ns, 100 ns).

With the sines really at 10 MHz the stretch row reads 6.24 uA at tt, 5.58 at ss_cold, 9.14
at ss_hot and 7.19 at ff_hot (signoff sim of the ripple bench at each corner, extracted
ladder), against 1 uA. The 1 MHz row is unchanged (0.36 to 0.60 uA). Two runs at tt with
the waveforms written out (hand runs of the bench's deck, 10 MHz only) split the 6.24 uA:
V(IOUT) follows the load's own rippling supply by 50.6 mV through the diode load, so the
fixture's 1 pF at IOUT carries 3.18 uA and 3.33 uA enters the IOUT pin; with the sine on
VDD alone, 2.17 uA enters the pin and OUTBUS moves by 2.9 mV. At code 128 the output and
dump loops cross 0 dB at 7.7 and 7.4 MHz at tt (loop bench in the CI run of the commit
before), so at 10 MHz they no longer hold the bus, and the ladder turns the bus's ripple
into current. The row is a stretch row and stays missed;
meeting it would need bus loops several times faster, which the dump loop's 50.5 degrees
at ff_hot does not leave room for in this OTA.

CI over 30 minutes with the model benches
-----------------------------------------
With the model benches added, two runs of .ci/run on a fresh clone took 30 min 9 s and
30 min 10 s. Sign-off starts its benches in the order of their rows, so the model bench,
which then ran the whole staircase beside its block decks, started after the linearity
bench's 34 runs and finished about 70 s after every other job. The model bench now runs
the staircase in two halves side by side, the staircase decks set xmu to 0.3, the model's
step deck and the settling bench hold code 0 for 5 and 12 us instead of 20 and 30 us before
their first step, and the linearity bench holds each code 10 us instead of 20 us; the
page "Architecture" and the page "Real-number model" give what each moved. The next run
took 25 min 57 s.

The loops inside the regulated cascodes and the OTAs' output headroom first ran inside the
loop bench, and the settling bench gained two steps (82 us of transient instead of 42 us).
The next fresh-clone run of .ci/run took 34 min 14 s: the loop bench at ss_cold ran 569 s,
eleven of its 44 operating points falling back to the 40 us transient, and it started only
after the linearity bench's 34 runs. With those loops in a bench of their own (loop_inner),
whose rows come first among the project's rows so that it starts beside the loop bench, the
run took 24 min 26 s.
