Design review
=============

The plan was reviewed before any design work by readers who had only the requirements
and the plan, and a second time later from the same two documents. Each finding below
gives the failing case, its severity, the fix or the reason for none, and the bench or run
that covers it. Figures quoted are from the schematic at the typical corner unless a
corner is named.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Step 0 to 255: the dump cascode carried only the termination's 2 uA at code 255,
       so the dump loop's crossover fell about 28 times and the output settled with a
       0.3 to 1 us tail.
     - blocks settling
     - 64 uA keep-alive sink on DUMPBUS in haald_bias; the dump cascode is sized for
       576 uA.
     - settling bench prints the dump cascode current during each step; loop bench
       prints each loop's crossover at codes 0 to 255.
   * - R2
     - Code 1: a dump loop that followed OUTBUS removed the output loop's damping (10 to
       20 degrees of margin).
     - blocks stability_output
     - Both regulated cascodes reference VBUSREF.
     - loop bench at codes 0, 1, 2, 16, 128 and 255 with the other loop closed.
   * - R3
     - Code 255 at ss, 95 C, 1.08 V: a fixed VG gave V_L of 0.14 V and V(n1) under
       4 U_T, so full scale fell 5 to 17 %.
     - blocks full_scale, ripple
     - VG from a replica unit servoed to an rppd reference; the mirror's input drain is
       held at V(N1); VBUSREF filtered.
     - linearity bench prints V(n1), V_L and VG at codes 0 and 255 at every corner;
       ripple bench prints the 1 MHz amplitude of n1, VG, VBUSREF and OUTBUS. The
       ratio I(n1)/I(IREF) is not printed yet. V(n1) is 0.108 V at ss_hot, under the
       plan's 0.12 V, and stands on the pending list.
   * - R4
     - Code 0 held, then 255: nothing held OUTBUS at code 0, so the step needed 0.5 V of
       gate slew.
     - degrades settling
     - 1 uA keep-alive on OUTBUS (a 0.5 LSB zero-code offset), code 0 in the stability
       rows.
     - settling bench starts from a settled code 0 and prints the minima of OUTBUS and
       n1. The recorded 0 to 1 step is not run yet.
   * - R5
     - Full-scale step at ss_hot: eight switch gates draw 9 to 14 pC from VG, and
       drivers that break before they make leave a leg open for 1 to 4 ns.
     - blocks settling
     - Class-AB VG buffer with cap_cmim; drivers on the VG net that raise a gate at once
       and lower the other only after a two-stage delay.
     - settling bench prints VG droop, VG recovery, the lowest V(n1) and the sum of the
       bus currents during each step.
   * - R6
     - The supply figure counted the dump, load and reference currents (0.61 to
       0.93 mA).
     - blocks supply_current
     - Every external return has its own source; the figure is
       I(VDD) + I(IOUTB) - I(IOUT) at code 128.
     - supply bench prints the three currents apart.
   * - R7
     - IOUTB open at code 1: the mirror drew the whole ladder current through OUTBUS.
     - misuse
     - PMOS from VDD to IOUTB with its gate on VSS (haald_ioutb).
     - open_dump bench and row, codes 1, 128 and 255.
   * - R8
     - A 1 Mohm reference shunt added 1.1 to 1.5 % to full scale.
     - degrades full_scale_typical
     - The bench reference is 10 Mohm in parallel with 0.5 pF.
     - function bench prints V(IREF), the pin current and fs_ua.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Wire resistance in the 146 ohm ladder has no budget: 2.2 ohm more in the MSB leg
       than in its series path gives -0.96 LSB of DNL at 127 to 128, and 1 ohm of bus
       drops 0.26 mV at 256 uA.
     - blocks dnl, inl, monotonic once drawn
     - Not built yet. The layout must match each leg's route to its series path, sense
       each bus at its star point (the regulated cascodes already sense on a pin of
       their own), and the extracted ladder netlist used by the linearity bench must
       carry wire resistance.
     - pending: ladder layout.
   * - 2
     - Code 0: with no leg on OUTBUS the bus pole sits at gm(1 uA)/C_bus, under the
       output loop's crossover. Simulated at tt: 9.9 degrees of margin at code 0.
     - blocks stability_output
     - rppd bridge between OUTBUS and DUMPBUS in haald_bias, first 1 kohm (86.7 degrees
       at code 0 at tt), now 10 kohm (see R15).
     - loop bench, codes 0 and 1.
   * - 3
     - The settling bench could pass a microsecond tail from the mirror's gate filter if
       the final value were the last sample of a short hold.
     - hides a settling failure
     - Each code is held 10 us and judged against the mean of its last microsecond;
       the code-0 hold is compared with the DC operating point. The mirror's servo sees
       N1 through a 2 us filter, so a step's dip on N1 does not move the mirror gate.
     - settling bench (code0_hold_minus_dc_ua).
   * - 4
     - The VG servo, the VG buffer and the mirror's drain servo had no stability check.
     - unmeasured margin
     - Each loop senses on a pin of its own, joined in haald_core; the loop bench opens
       each there.
     - rows stability_mirror, stability_vg_servo and stability_vg_buffer (at least 89.3,
       78.5 and 87.2 degrees over the corners).
   * - 5
     - VBUSREF's 10 kHz filter alone settles in 73 us, against 20 us.
     - blocks startup
     - Fast-charge switch across the filter resistor, released by a timer from the
       start-up circuit.
     - startup bench (at most 18.1 us, ss_hot); the planted fault that leaves the switch
       gate on VSS makes the row fail (61 us at tt).

Review of the first circuit
---------------------------

The first circuit was read and run at its corners (schematic). Each case below gives what
was found and how the revised blocks answer it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Full-scale step at tt: the two-stage Miller OTA slews the output cascode's gate at
       about 2.3 V/us, OUTBUS dips to 0.11 V and the output settles in 214 to 472 ns
       (4.4 us at the hot corners). At ff_hot the gain falls to about 61 dB, the code-0
       current is 4.9 uA and the 0 to 1 step is -0.24 LSB (DNL 1.82, INL 2.43 LSB).
     - blocks settling, dnl, inl
     - Folded-cascode OTA with a common-source output stage (see R9 and R10 below for
       why the output stage is needed).
     - rows settling, dnl, inl and the project row monotonic_nominal (smallest step at
       least 0 at every corner on nominal devices); settling prints the gate's slew;
       linearity prints the bus difference at codes 0 and 255 and the code-0 current;
       loop prints the loop gain at codes 0 and 255; the regulated cascode's block bench
       prints its output range against the gate voltage.
   * - C2
     - Full-scale step at tt: the drivers' gate charge pulls VG down 42 to 49 mV and VG
       rings, back within 2.5 mV only after 203 to 254 ns.
     - blocks settling
     - Drivers stay on the VG net (no offset budget); a faster class-AB VG buffer and
       smaller bus excursions.
     - settling prints vg_droop_mv and vg_recovery_ns against 2.5 mV in 80 ns.
   * - C3
     - No bench printed the ladder units' overdrive, which the specification bounds at
       0.2 V (0.29 V at ss_cold by hand).
     - requirement not shown
     - Replica units at VG with source and drain on each bus give the kit model's vth.
     - project row ladder_overdrive (at least 0.2 V, every corner).
   * - C4
     - 30 seeds at tt: INL 1.41 LSB against the stretch row's 0.5 LSB, set by the two
       OTAs' offsets (2.6 LSB per mV of bus difference).
     - stretch row missed
     - Offset budget of 0.1 mV sigma per OTA for the monotonic row; 0.05 mV, which the
       stretch row needs, would take about 100,000 um2 of gate per OTA (R11).
     - 30-seed linearity prints the bus difference at codes 0 and 255 beside INL.
   * - C5
     - V(N1) is 0.108 V at ss_hot against the plan's 0.12 V.
     - plan figure
     - The floor becomes 0.10 V with the mirror's ratio error printed.
     - project row mirror_ratio (at most 0.5 %, every corner); at ff_hot the first cut
       read 0.72 %.
   * - C6
     - 2.2 ohm of extra route in the MSB leg gives -0.96 LSB of DNL; CI extracts
       capacitance only.
     - blocks dnl, inl once drawn
     - The layout matches each leg's route to its sense point within 0.3 ohm for the MSB
       leg, doubling for each lower bit, with one star point a bus.
     - the recorded rc run (make wires): DNL 0.280 and INL 0.208 LSB at tt, 0.178 and
       0.284 at ff_hot, against 0.207 and 0.183, and 0.154 and 0.222, with capacitance
       only; the ladder alone with wire resistance, division bench.
   * - C7
     - The INL and DNL tests passed code that skipped the first or the last step; the
       mirror's comment gave W/L = 80 for a 40/2 um unit.
     - hides a failure
     - Sweeps whose largest DNL and smallest step sit at code 1 or at code 255, both
       orders and through the command line; the comment gives W/L = 20.
     - tests/test_haald_lin.py (first_step and last_step cases).
   * - C8
     - 0 to 255 at ff_hot: N1 dips to 0.08 V for about 100 ns, the mirror's gate moves
       and the output stays 1.3 to 2 uA high for about 5 us.
     - blocks settling
     - N1's dip area held to 0.8 mV us by faster loops, and a mirror whose gate does not
       carry the dip (R12).
     - settling prints the mirror gate's largest excursion after each step.

Review of the revised blocks
----------------------------

The revised plan was read by a reviewer with only the specification and the plan, who ran
single kit devices and the ladder alone in ngspice but no OTA or loop. The plan was then
fixed as below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - A single folded-cascode stage with a 0.24 V output at ff, 95 C: the NMOS half
       gives at most 48 dB there and 63 to 71 dB near mid-supply, because an lv NMOS
       reaches a gm/gds of only about 84 even at L = 8 um. A 0.35 V gate move at 63 dB
       leaves 0.25 to 0.4 mV of bus difference, about 1 LSB of INL.
     - blocks inl at ff_hot
     - Common-source NMOS output stage after the folded cascode, which then sits near
       mid-supply.
     - loop prints the loop gain at codes 0 and 255; the regulated cascode's block bench
       prints the OTA's gain at both gate voltages at every corner.
   * - R10
     - The plan's lowest gate (0.29 V at code 0, ff_hot) was where the first cut's OTA
       stuck. A 48/0.5 um cascode at 1 uA needs 0.18 V at ff, 95 C (0.22 V at code 1), so
       a stage that stops at 0.24 V passes about 5 uA at codes 0 and 1 and gives about
       -1 LSB of DNL at code 1.
     - blocks dnl at ff_hot
     - The output range reaches 0.13 V at ff_hot, through the output stage.
     - project row monotonic_nominal; linearity prints the code-0 current.
   * - R11
     - Slew over crossover is fixed by the pair's gm/Id in a single stage, so 50 V/us asks
       for a 50 to 79 MHz crossover, above the bus pole. 0.05 mV of offset would take
       100,000 to 185,000 um2 of gate per OTA.
     - plan figures contradict
     - Slew at least 20 V/us, set by N1's dip (8 V/us would meet the settling time
       alone); offset 0.1 mV per OTA for the monotonic row, 0.05 mV left as the stretch
       target.
     - settling prints the gate's slew and N1's dip; 30-seed linearity.
   * - R12
     - The triode mirror (gds/Id 2.4 to 4.5 /V) turns a 50 mV, 100 ns dip of N1 into 0.8
       to 1.5 LSB of output error about 1.2 us after a step through the servo's 2 us
       filter.
     - blocks settling
     - N1's dip area held to 0.8 mV us and the mirror's response to it within 0.25 LSB
       after 200 ns.
     - settling at every corner, which judges each step to the end of a 10 us hold.
   * - R13
     - The mirror's output conductance is 1.25 to 2.3 mS against the 0.4 mS of the ripple
       allocation, so 0.5 mV of common bus ripple gives up to 0.43 uA at ss_hot.
     - degrades ripple_1mhz at ss_hot
     - A mirror nearer saturation, or common bus ripple held to 0.25 mV.
     - ripple at every corner.
   * - R14
     - Holding V_L at 75 mV at ss, 95 C needs VG of 0.97 V (1.05 V with rppd at -10 %),
       above the 0.90 V ceiling, so VG clamps and follows the supply.
     - degrades ripple_1mhz, plan figure
     - V_L rises with temperature (about 70 mV at -20 C to 90 mV at 95 C) from a PTAT
       target set by a ratio of resistors.
     - linearity prints VG and V_L at codes 0 and 255; ripple at ss_hot.

Review of the built blocks
--------------------------

The plan as built (the folded-cascode regulated cascode with its PMOS output stage and
AC-coupled pull-down, the VG buffer's class-AB sink and the weak-inversion mirror) was read
by a reviewer with only the specification and the plan. The reviewer ran single kit
devices and behavioural OTA models in ngspice, and no folded-cascode OTA, mismatch run or
extracted netlist. Figures marked "estimate" below are hand calculations. The rebuilt
regulated cascode first failed the start-up row in the whole DAC and was mended afterwards
(see the next section), so the figures given for it below come from the circuit named in
each case.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - Step from 255 to 0 at tt, ss_hot and ff_hot. At code 0 the cascode carries 1 uA
       (about 30 uS) against the 1 kohm bridge, so the gate-to-bus gain is about 0.03 and
       each mV of bus difference is 1 uA of output. A behavioural OTA of 10 MHz settled
       this step in 433 to 585 ns.
     - blocking (settling)
     - A 10 kohm bridge. With the Miller-compensated OTA it settled the step in 61 ns
       at tt and 115 ns at ss_hot, with 68.6 degrees on the output loop at tt.
     - settling at every corner, which judges each step on its own.
   * - R16
     - 20 V/us cannot be had within 100 uA per OTA (estimate: a Miller stage slews at
       the first stage's current over Cc, about 10 V/us at most here), and the plan's
       reason for 20 V/us (slew against crossover in one stage) holds for a Miller
       two-stage too. A behavioural model showed N1's dip set by the linear tail more
       than by slew.
     - major
     - Doubling the first stage's currents was tried and reverted (DNL rose to 0.71 LSB
       at ss_cold). Slew 3.4 to 7.6 V/us as built (settling bench), recorded as not met.
     - settling and supply rows.
   * - R17
     - 0.1 mV of offset per OTA needs about 3,900 um2 of folding sink each with a
       weak-inversion pair (estimate), and the pair's gate loads the bus. At 0.2 mV per
       OTA the OTAs alone give about 0.31 LSB sigma of DNL at code 128.
     - major (monotonic)
     - Weak-inversion pair kept. 212 uV sigma with 161/30 um sinks and 263 uV
       with 241/30 um sinks (40-seed block runs), not met.
     - monotonic and inl_mismatch over 30 seeds, which print the bus difference at
       codes 0 and 255.
   * - R18
     - The output stage alone gives 17 to 24 dB (simulated single stage), so the folded
       cascode must supply about 60 dB at ff_hot.
     - major
     - The Miller-compensated OTA gave 83 to 88 dB at codes 0 and 255 at the four
       corners. The circuit in the tree gives 65 to 75 dB, because its larger sinks
       triple the folded branches' current; the budget is not met, and the linearity
       rows are met with DNL of at most 0.143 LSB.
     - regcas_dc block bench at every corner and crossing.
   * - R19
     - Eight mirror units give 0.62 to 1.29 mS at V(N1) = 0.10 V (simulated), against
       the plan's 0.4 mS allocation. In weak inversion at 95 C, 0.10 V is only 3.2 Vt,
       whatever the W/L.
     - major (ripple)
     - The allocation is dropped and the ripple row is judged directly. It is met at
       every corner (0.36 to 0.60 uA at 1 MHz).
     - ripple at every corner.
   * - R20
     - After a 20 us rail of the first stage's output the AC-coupled pull-down starts
       165 mV below its bias and takes about 0.9 us to recover (simulated open loop). A
       normal step's slew lasts under 5 % of that time constant.
     - minor
     - None. Start-up (5.1 to 9.8 us) and steps after a 10 us hold are judged as built.
     - startup and settling. A step right after a forced rail is not simulated.
   * - R21
     - The coupling capacitor carries VDD into the cascode gate (0.22 to 0.35 mS at
       1 MHz, simulated with the first stage's output on VDD).
     - minor (ripple)
     - None. The 1 MHz row is met (at most 0.60 uA); the 10 MHz stretch row is missed
       (6.24 to 9.14 uA, see the design failures), mainly through the bus loops, which
       have no gain left at 10 MHz.
     - ripple, 1 MHz and the 10 MHz stretch row.
   * - R22
     - The VG sink's rest current is not defined by a fixed gate voltage (Vgs for 4 uA
       spans 0.14 to 0.33 V over corners), and its rest gm moves the buffer's loop gain.
     - minor
     - The sink's gate is biased from the buffer's own bias node through 1 Mohm, a
       mirror reference, and draws 4 to 10 uA at rest.
     - stability_vg_buffer at every corner (79 to 89 degrees).
   * - R23
     - At code 255 with the bench's diode load at 1.08 V, IOUT sits at 0.41 to 0.43 V,
       and the cascode gate needs 0.72 to 0.74 V.
     - minor
     - None. The compliance row judges the output from 0.5 to 1.0 V.
     - compliance and the regulated cascode's range at ss_cold.
   * - R24
     - haald_ioutb conducts whenever IOUTB is tied to a rail other than VDD.
     - minor
     - The datasheet states that IOUTB is tied to VDD or left open.
     - open_dump at codes 1, 128 and 255. Code 0 at ss_cold is not simulated.

Review of the mended regulated cascode
--------------------------------------

The plan with the start-up device, the cascode compensation and the 10 kohm bridge was read
by a reviewer with only the specification and the plan. The reviewer ran single kit
devices and sketches built around the plan's sizes with assumed folding cascodes, tail and
wiring (no project schematic, bench, mismatch run or extracted netlist), so the sketch
figures give direction and order of magnitude. The dispositions were then run on the
circuit in the tree with the extracted ladder.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - The compensation capacitor closes a loop inside the OTA (gate, capacitor, folding
       node, folding cascode, first stage's output, output stage) that no loop probe
       opens. In the sketch its margin was 36.7 to 50.6 degrees at 73 to 120 MHz, and the
       first stage's drive to the gate peaked 7.6 to 15.7 times above the 1/(sC) line at
       87 to 166 MHz.
     - major
     - The suggested 0.5 pF from the first stage's output to VDD took the dump loop at
       ff_hot to 41.8 degrees and settling at ss_hot to 368 ns, so it was not used. The
       capacitor is 4.5 pF and the sinks carry 44 to 47 uA, which raise the folding node's
       pole. The local loop has no probe of its own.
     - Bus loops at every corner (loop bench); settling waveforms at tt show the step's
       ringing decaying within 300 ns. A probe of the local loop and a gain margin scan of
       every 0 dB crossing are not built (pending row regcas_local_loop).
   * - R26
     - In a rising slew of the gate both folding cascodes run at the sink current less
       the tail current. In the sketch, settling grew from 32 to 101 ns at tt as the sink
       current fell from 1.3 to 0.8 times the tail.
     - major (settling)
     - Sinks of 241/30 um, 44 to 47 uA against a 36 to 37 uA tail (1.18 to 1.29 times).
       Sinks of 1.5 times the tail took the dump loop at ff_hot to 44.0 degrees and
       settling at ss_hot to 358 ns.
     - settling at every corner. The peaks of the folding nodes are not printed.
   * - R27
     - The 1/1 um start-up device is not off at tt and ff_hot: with the sinks' gate at 0.21
       to 0.25 V it leaks 8 to 26 nA at ff_hot (single device).
     - minor
     - The device is 0.5/4 um. At the four corners it carries 0.4 fA to 0.95 nA at codes 0
       and 255 (operating point of the block with a 588 ohm ladder load), under 0.03 % of
       the 3 uA sink reference. Start-up at ss_cold became 9.8 us.
     - startup at every corner. The block bench does not print the device's current; the
       figures above come from a deck in the run folder.
   * - R28
     - With 10 kohm the step from 255 to 1 is the slow case: 420 to 492 ns in a sketch
       with behavioural OTAs, against 58 to 100 ns to code 0.
     - minor
     - None. The settling row is judged on full-scale steps.
     - Not covered. The settling bench steps 0, 255, 0, 255 only, and a step to code 1 is
       not simulated.

The reviewer found the supply path sound (by hand estimate the ripple would fall to about
0.3 uA; the ripple bench read 0.60 uA at ss_hot), the start-up device's supply coupling
negligible, and the code-0 error through the bridge ten times smaller than at 1 kohm.

Review of the corners, the drawn ladder and the model
-----------------------------------------------------

The tree with the drawn ladder and the model was read and run at its corners (extracted
ladder, other cells from their schematics), including the settling bench at ss_hot with
its waveforms written out.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Step 0 to 255 at ss_hot: the output gate rises at about 4 V/us and the dump gate
       falls at 0.7 to 1 V/us, so DUMPBUS stands 7.4 mV above OUTBUS 200 ns after the edge
       and the output settles in 300 ns.
     - blocks settling
     - A design change that slews the gate both ways, tried three times (class-AB output
       stage, slew detector, minimum output current; page "Design failures"). The third
       met 166 ns at ss_hot but broke start-up, the operating point at tt and the loop
       inside the OTA, so it is not in the tree and the row stays pending.
     - regcas_slew block bench at the four corners (make slew); the settling bench's
       gate_slew_v_per_us and dump_gate_slew_v_per_us, busdiff_100ns_mv to
       busdiff_200ns_mv, settle_code128_ns and settle_code1_ns.
   * - D2
     - The output range's edges were taken where the gain falls to 80 dB, which the OTA
       never reaches, so the block bench printed an empty range and nothing showed that the
       cascode gate stays inside the OTA's swing.
     - requirement not shown
     - Project row output_headroom: Vds minus the kit model's saturation voltage of both
       OTAs' pull-up and pull-down at codes 0 and 255, at least 50 mV at every corner. The
       regcas_dc block bench takes its edges 6 dB below its own peak gain.
     - row output_headroom (loop_inner bench); regcas_dc block bench.
   * - D3
     - The compensation capacitor closes a loop inside each OTA that no probe opened, and
       no bench looked for a second 0 dB crossing of the bus loops.
     - unmeasured margin
     - The capacitor's lower plate is a pin of its own (COMP), joined to the folding node
       (FOLD) in haald_core; the loop_inner bench opens it at codes 0, 128 and 255 and takes the
       margin at every 0 dB crossing up to 1 GHz. The bus loops are counted for 0 dB
       crossings up to 1 GHz and for the gain after their first dip. The inner loop has 30
       to 44 degrees (loop_inner bench at the four corners, extracted ladder), under the 45 degrees of its
       rows, which stay pending.
     - rows stability_inner_output, stability_inner_dump, single_crossover_output,
       single_crossover_dump, late_peak_output, late_peak_dump.
   * - D4
     - 50 mV at 10 MHz on the load's supply: the fixture's 1 pF at IOUT alone carries
       3.14 uA of the 10 MHz figure.
     - stretch row missed
     - None to the fixture.
     - ripple bench prints ripple_10mhz_pin_ua, the current into the pin itself (3.33 uA
       at tt).
   * - D5
     - 30 seeds at tt: the bus difference has a sigma of 0.38 mV and INL reaches 2.03 LSB.
     - stretch row missed
     - The sigma may not rise: project rows bus_offset_code0 and bus_offset_code255 hold it
       to 0.38 mV over the 30 seeds. The dump loop still senses VBUSREF, since no OTA with
       more margin was adopted (R2).
     - rows bus_offset_code0, bus_offset_code255 (30-seed linearity).
   * - D6
     - The ladder is interleaved, which cancels a gradient along one axis only.
     - requirement not met
     - Not in this change.
     - pending ladder_common_centroid.
   * - D7
     - Stale comments and figures: 9 uA for the folding cascode (about 27 uA), R1 and R2
       in haald_bias (RA and RC), the plan's VG, overdrive and N1 figures, the bus-offset
       sensitivity of the first circuit; twelve decks repeat the supplies and the
       transient fallback; haald_bias holds about eight blocks.
     - minor
     - Comments and the plan's figures corrected; make offset rerun on this circuit (README);
       the supplies in tb/supplies.spice and the fallback in tb/optran.spice, with every
       printed figure of the changed benches identical at the four corners before and
       after (signoff sim of each). The split of haald_bias is not in this change.
     - make offset record; the before and after runs of the eleven changed benches.

Review of the class-AB regulated cascode
----------------------------------------

The changed plan for the regulated cascode (the third attempt of the design failures) was
read by a reviewer with only the specification and the plan, who simulated single kit
devices and sketches of the new stage with sizes of their own, but no full OTA, loop,
transient or mismatch run. Figures marked "estimate" are hand calculations. The attempt was
not adopted, for the reasons in the design failures; each finding below is a failing case
that the next design must answer.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R29
     - ff, 95 C: the floating pair's sink sits within 20 mV of saturation at yn, so its
       current moves 53 to 77 nA between the gates of codes 0 and 255, an output resistance
       of 230 to 340 kohm at the first stage's output; the loop gain falls to about 62 to
       66 dB and the bus error moves 0.2 to 0.28 mV per OTA (estimate from the sketch).
     - likely blocks dnl, inl at ff_hot
     - A pull-down with more Vgs and a long-L sink. The attempt read INL 0.33 LSB at ff_hot
       against 0.18 in the tree.
     - linearity at every corner; a block run of the bus error at the gates of codes 0 and
       255.
   * - R30
     - ff, 95 C, code 0: the 48/0.5 um cascode passes 1.7 to 1.9 uA at Vgs = 0, so the gate
       sits below the bus and the pull-down keeps only 13 to 36 mV above saturation (sketch,
       with the minimum-current device).
     - blocks output_headroom in the attempt
     - A narrower cascode (24/0.5 um gives 0.2 V at code 0, sketch).
     - row output_headroom.
   * - R31
     - ff_hot: the detector's output devices leak 2.1 uA per side and their leak moves with
       each device's threshold, about 0.44 mV of offset sigma per OTA (estimate), while
       the 30-seed run is at tt only.
     - degrades monotonic at hot corners
     - Output devices kept far below their leak at rest.
     - not covered: no mismatch run at ff_hot.
   * - R32
     - The 0.38 mV row gives 0.42 LSB sigma of DNL at code 128, against the plan's
       0.23 LSB allocation, so about one chance in four that the monotonic row fails while
       the offset row passes (estimate).
     - degrades
     - None in this change: the row holds today's sigma, as asked; the monotonic row itself
       stays the judge.
     - rows monotonic, bus_offset_code0, bus_offset_code255.
   * - R33
     - ss, 1.08 V, -20 C: the PMOS translinear stack leaves 57 mV for its sink, so the
       stage's rest current follows VDD (6.6 to 7.3 uA against 11 to 12 at tt, sketch).
     - degrades
     - Half the current density in the stack's devices.
     - not covered in the tree (no such stage).
   * - R34
     - With 40 to 50 mV of bus error the detector adds 0.45 to 1.85 mS to the pair's
       0.27 to 0.36 mS (sketch), so the bus loop's crossover rises 2.6 to 6.8 times while
       its poles stay; no bench opens the loop in that state.
     - unverified risk (settling)
     - A loop run with the detector held at its edge by a bench source.
     - not covered; the attempt's output gate overshot 27 mV after the detector released
       (design failures).
   * - R35
     - At 20 V/us the N1 dip of a full-scale step reaches 1.5 to 3.7 mV us (estimate), over
       the mirror's 0.8 mV us allocation.
     - degrades settling
     - Budget the mirror for about 3 mV us, or a faster slew.
     - settling prints n1_dip_area_mv_us after each full-scale step.

The reviewer found the dead zone (24 to 35 mV over temperature, an edge that moves about
6 mV for 5 % of threshold error), the boost ceiling of about 120 uA, the gate swings of 0.28
to 0.39 V and the output PMOS's headroom at code 255 consistent with the plan.
