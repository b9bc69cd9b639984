Ladder layout
=============

.. image:: ladder_layout.png
   :width: 100%

haald_ladder is drawn by the Magic script layout/haald_ladder.tcl, and ``make layout``
writes build/layout/haald_ladder.gds. Each of the 33 units is an instance of the kit's
sg13_lv_nmos generator with eight fingers of 9.75 by 1.95 um and its own ring of substrate
ties, and 49 more instances of the same unit are the dummies. The cell measures 236 by
81 um. The picture above is drawn from that GDS by doc/ladder_layout.py (``make
layout-image``): active area grey, gate poly pink, Metal5 plates hatched blue, OUTBUS
spokes on TopMetal1 orange and DUMPBUS spokes on TopMetal2 outlined green.

Array
-----

Five rows of active units sit inside a ring of dummies. From the top they hold the
switches of the odd bits, the odd legs, the series chain with the termination, the even
legs and the switches of the even bits. The leg rows are offset by half a pitch, so every
leg lies between the two series units that meet at its node (the MSB leg beside the first
series unit and the N1 feed), and dummies fill the gaps. The array is interleaved rather
than common-centroid, so a gradient is not cancelled but only spread, as estimated below. Each switch
pair sits directly over or under its leg. The dummies have source, drain and gate on VSS, and every
active unit has its gate on VG and its bulk on VSS.

A linear conductance gradient of 1 % per mm gives at most 0.024 LSB of DNL along x and
0.027 LSB along y, at the step to code 128, and 0.018 LSB of INL (layout/gradient.py, a
first-order model in which every unit is a linear conductance).

Wiring
------

Metal3 bars collect each unit's source and drain strips, and Metal4 and Metal5 plates
above them join the units of a node. OUTBUS runs on TopMetal1 and DUMPBUS on TopMetal2,
one spoke from each switch into a pad at the left edge of the array. Each pad carries its
bus's port and is the bus's only sense point. VG runs on Metal3 tracks over the gate
contacts into a Metal4 spine, and the sixteen switch gates run on Metal4 to the left edge.

Wire resistance in a leg acts like a slightly larger leg unit. The script therefore sizes
the spokes from the termination upwards, so that the wire from each node through its leg
to either sense point equals the wire through the rest of the ladder. It stops the build
when a bit misses its budget of 0.3 ohm for bit 7, doubling for each lower bit. The
resistances below are the script's own, from the kit's typical sheet and via values; a
unit is about 146 ohm.

.. list-table::
   :header-rows: 1

   * - Bit
     - Leg to OUTBUS (ohm)
     - Leg to DUMPBUS (ohm)
     - Rest of ladder (ohm)
     - Mismatch (ohm)
     - Budget (ohm)
   * - 7
     - 0.306
     - 0.278
     - 0.306
     - 0.029
     - 0.30
   * - 6
     - 0.352
     - 0.352
     - 0.352
     - 0.000
     - 0.60
   * - 5
     - 0.435
     - 0.558
     - 0.390
     - 0.168
     - 1.20
   * - 4
     - 0.540
     - 0.666
     - 0.433
     - 0.233
     - 2.40
   * - 3
     - 0.668
     - 0.793
     - 0.481
     - 0.312
     - 4.80
   * - 2
     - 0.773
     - 0.901
     - 0.564
     - 0.337
     - 9.60
   * - 1
     - 0.901
     - 1.029
     - 0.770
     - 0.258
     - 19.2
   * - 0
     - 1.328
     - 1.137
     - 1.328
     - 0.191
     - 38.4

The script keeps the kit's latch-up and wide-metal rules by its geometry. No N+ area is
more than about 5 um from the tie ring of its own unit (LU.b allows 20 um). The plates are
19.04 um wide on a 19.66 um pitch, which leaves 0.62 um where Mn.f asks 0.6 um beside
metal wider than 10 um. The spoke lanes leave at least 1.64 um of TopMetal1 and 2.0 um of
TopMetal2 between spokes at their widest (TM1.b and TM2.b).

Sign-off
--------

signoff/ladder.toml checks the ladder alone at tt, ss_cold, ss_hot and ff_hot. Its row
msb_division is the error of the MSB leg's share of I(N1) at code 128, with both buses
held at 0.2 V, VG at 0.8 V and 512 uA drawn from N1 (tb/ladder/division.spice). Its fault
swaps the two switches of bit 7 in the array plan and must be caught by LVS.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC (kit KLayout deck, with LU.b and the wide-metal rules)
     - no violation
   * - LVS
     - 33 devices and 21 ports match
   * - Wiring capacitance
     - 2564 fF (VG 703 fF, OUTBUS 536 fF, DUMPBUS 456 fF)
   * - msb_division, capacitance only (at most 0.05 %)
     - 0.0005 to 0.0079 %, worst at ff_hot
   * - msb_division, wire resistance extracted
     - 0.0017 to 0.0107 %, worst at ff_hot
   * - Fault (bit 7 switches swapped)
     - caught by LVS

The capacitance-only figures are from ``signoff run signoff/ladder.toml``, the
resistance figures from ``signoff sim signoff/ladder.toml division -D wires=rc``, both on
the extracted layout.

Magic extracts every finger as a device of its own, so its netlist of the ladder holds 656
devices, 392 of them in the dummies, where the schematic holds 33. A linearity run of the
whole DAC took 16 minutes on that netlist. ``make all`` therefore also writes
build/extracted/haald_ladder_merged.spice: layout/merge_fingers.py joins the eight fingers
of each unit into one device with ng = 8 (summing the junction areas and perimeters on each
net), drops the dummy fingers, whose four terminals are all on VSS, and keeps every
extracted capacitor. signoff/haald.toml names that file as the ladder's extracted netlist,
so every bench of the whole DAC simulates the drawn ladder with its wiring capacitance,
and sign-off matches it against the schematic.

Wire resistance
---------------

``make wires`` runs the linearity bench of the whole DAC at tt and ff_hot through
signoff/records/haald_wires.toml on Magic's own netlist of the ladder, with its 656
fingers, once with capacitance only and once with wire resistance (10,470 resistors).
tb/wires_record.sh then writes DNL and INL side by side to build/wires/record.txt. Both
columns use the same netlist apart from the resistors, so they differ by wire resistance
alone. The other blocks are their schematics.

.. list-table:: Linearity with and without the ladder's wire resistance (LSB)
   :header-rows: 1

   * - Corner
     - DNL, capacitance only
     - INL, capacitance only
     - DNL, wire resistance
     - INL, wire resistance
   * - tt
     - 0.207
     - 0.183
     - 0.280
     - 0.208
   * - ff_hot
     - 0.154
     - 0.222
     - 0.178
     - 0.284

At tt the wire resistance moves the largest DNL from code 196 (-0.207 LSB) to the step
into code 252 (+0.280 LSB), and the smallest step from 0.793 to 0.743 LSB. At ff_hot it
moves the largest DNL from the step into code 128 (+0.154 LSB) to the step into code 252
(+0.178 LSB), and INL from 0.222 LSB at code 192 to 0.284 LSB at code 248. Every figure
stays within its row's limit.

The record's configuration selects ngspice's KLU solver. With Sparse 1.3, ngspice's
default, one operating point of the DAC with the resistance-extracted ladder took 5.5
minutes, and an earlier staircase did not finish in two hours. With KLU the operating point
takes about 20 s, and ngspice ran the staircase in 44 minutes at tt and 51 minutes at
ff_hot. The solver does not move the figures. On the capacitance-only netlist at tt both
give a DNL of 0.20702 LSB, and their INL differs by 0.0005 LSB (0.18233 and 0.18283 LSB)
because one code of the 256 ends 1 nA apart. The division bench on the resistance-extracted
ladder alone gives an MSB-leg error of 0.0051339 % with either solver.

The runs were made with the regulated cascode's first mended sizing (161/30 um sinks,
3.75 pF, 1/1 um start-up device), before its sinks and capacitor were raised, one ngspice
thread each on a shared machine. With extraction included, each capacitance-only
run took 13 to 15 minutes and each resistance run 47 to 55 minutes.
