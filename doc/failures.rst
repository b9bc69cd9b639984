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
is now 86.7 degrees.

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
hour. The linearity bench now holds each code 20 us in a transient, stepping in Gray order
so one driver changes at a time; each slot ends at its DC point. At codes 16 to 20 the
staircase agreed with DC operating points to the six printed digits, and the first slot
agrees with the operating point to within 0.1 pA. A sweep takes under 3 minutes.

Ripple over 1 uA at ss_hot
--------------------------
With the pair wells fixed, the 1 MHz ripple was still 1.02 uA at ss_hot and 0.99 uA at
ff_hot. VG carried 1.3 to 1.7 mV of the 50 mV supply sine, half of it already on the
servo's output, which drives the follower's gate, and VG couples into the ladder through
the unit gates. 5 pF of cap_cmim from that node to VSS brought the figure to 0.98 uA at
ss_hot and 0.94 uA at ff_hot (ripple bench). The VG servo's margin fell from 86 to 79
degrees at ss_cold, and start-up at ss_hot went from 18.7 to 18.1 us.

Full-scale settling misses 200 ns
---------------------------------
Still open. In a 0 to 255 step the output cascode's gate must rise about 0.3 V, and the
regulated cascode's two-stage OTA slews at about 3 V/us, limited by its tail current into
the Miller capacitor. OUTBUS dips to 0.11 V for about 120 ns, N1 follows, and the output
stays out of the 0.5 LSB band for 214 to 425 ns at tt. A quasi-floating gate on the second
stage's pull-up raised the loop margins but did not shorten settling, because the first
stage's slew limit remains. The row is on the pending list.
