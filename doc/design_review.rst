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
     - 1 kohm rppd bridge between OUTBUS and DUMPBUS in haald_bias. Margin at code 0 is
       then 86.7 degrees at tt.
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
