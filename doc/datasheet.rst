HAALD datasheet
===============

HAALD is an 8-bit current-sink DAC for the bias of a laser driver in IHP SG13G2. It sinks
code x 2 uA plus a 1 uA keep-alive into IOUT, from a 64 uA reference, on a 1.08 to 1.32 V
supply shared with SerDes logic, from -20 to 95 C. Offset and gain are untrimmed.

Operation
---------

The reference is mirrored 1:8 into N1, the bottom node of an R-2R ladder built from
identical sg13_lv_nmos units. Each node's current splits between its leg and the rest of
the ladder, and each leg is steered to OUTBUS or to DUMPBUS by a pair of switch units. A
regulated cascode holds each bus at VBUSREF and passes the bus current to IOUT or IOUTB.
The register loads D[7:0] on the rising edge of CLK; RST_N clears it to code 0 at any time.

The division rests on symmetry, and the circuit is built to keep it:

* Every ladder device, switches and termination included, is the same unit on one gate
  VG and one bulk VSS. A unit's channel current is then a function of the same gate-to-bulk
  voltage and of its two terminal voltages, so two equal branches between equal voltages
  carry equal currents whatever the I-V curve, in triode or near saturation.
* VG comes from a servo that holds a replica unit at a drop V_L set by a resistor ratio on
  the bias core's PTAT current, so VG does not track the supply and V_L (the drop across
  the ladder) rises with temperature, which keeps VG below its ceiling at the hot corners.
  With VG between 0.74 and 0.85 V and N1 near 0.09 to 0.12 V over the corners, the units
  stay in triode.
* The classic divider drifts once its devices leave triode or run at low overdrive, so the
  units are held at least 0.2 V above threshold where that is hardest, at ss, cold and
  1.08 V: replica units at VG with source and drain on a bus read a smallest overdrive of
  0.247 V at ss_cold and 0.341 V at tt (linearity bench, row ladder_overdrive).
* OUTBUS and DUMPBUS are both held at the same VBUSREF of about 0.2 V, each by its own
  regulated cascode, so no leg sees a different end voltage when it is switched. A bus
  difference of 1 mV moves the largest DNL by about 0.9 LSB and the INL by about 2.6 LSB
  (measured, see the README).
* Each switch gate is driven from the VG net itself, so an on switch sees exactly VG; a
  separate driver rail would add its own offset to every switch.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Function
   * - VDD
     - supply
     - 1.08 to 1.32 V
     - shared with the SerDes logic
   * - VSS
     - ground
     - 0 V
     - substrate, ladder bulk
   * - IREF
     - current in
     - 64 uA
     - reference from VDD; the pin sits at V(N1), about 0.12 V
   * - IOUT
     - current in
     - 1 to 511 uA at 0.5 to 1.0 V
     - code x 2 uA + 1 uA
   * - IOUTB
     - current in
     - 66 to 576 uA at 0.5 V to VDD
     - dump current and keep-alive; tie to VDD, never above it. Left open, an internal
       PMOS feeds it.
   * - D[7:0]
     - digital in
     - VDD logic
     - code, straight binary
   * - CLK
     - digital in
     - VDD logic
     - D is registered on the rising edge
   * - RST_N
     - digital in
     - VDD logic
     - asynchronous reset to code 0, active low

Characteristics
---------------

Each figure names its source: "extracted" is a transistor bench on the DAC with the
extracted ladder (Magic's extraction with wiring capacitance) and every other cell from its
schematic; "model" is the real-number model with its parameters from block runs at that
corner; "RTL" and "flow" are the register's Icarus bench and its OpenROAD run. The runs are
``signoff sim signoff/haald.toml BENCH --corner CORNER``, one bench at one corner, at tt,
ss_cold, ss_hot and ff_hot, the same runs that ``signoff run`` makes in CI; the 30-seed
figures come from CI's ``signoff run`` (see the README for the runs and the pending list
for what is not met).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - Range over corners
     - Source
     - Bench
   * - Full scale, code 255
     - 512.0 uA
     - 505.4 to 514.6 uA
     - extracted
     - function
   * - Zero-code current
     - 1.01 uA
     - 0.87 to 1.20 uA
     - extracted
     - linearity
   * - DNL, INL (nominal)
     - 0.051, 0.074 LSB
     - up to 0.149, 0.176 LSB
     - extracted
     - linearity
   * - Smallest step, 30 mismatch seeds at tt
     - 0.170 LSB
     -
     - extracted
     - linearity
   * - INL, 30 mismatch seeds at tt (stretch 0.5 LSB, missed)
     - 2.03 LSB
     -
     - extracted
     - linearity
   * - Full-scale settling to 0.5 LSB
     - 62 to 171 ns
     - up to 301 ns (ss_hot, missed)
     - extracted
     - settling
   * - Settling of the steps 127 to 128 and 0 to 1
     - 60 ns, 447 ns
     - 47 to 78 ns, 430 to 723 ns
     - extracted
     - settling
   * - Output ripple, 10 MHz, current into the IOUT pin alone
     - 3.33 uA
     - 2.84 to 6.06 uA
     - extracted
     - ripple
   * - Output ripple, 50 mV at 1 MHz on the supplies
     - 0.44 uA
     - 0.36 to 0.60 uA
     - extracted
     - ripple
   * - Output ripple, 50 mV at 10 MHz (stretch 1 uA, missed)
     - 6.24 uA
     - 5.58 to 9.14 uA
     - extracted
     - ripple
   * - Full-scale change, IOUT 0.5 to 1.0 V
     - 0.004 LSB
     - up to 0.010 LSB
     - extracted
     - compliance
   * - Supply current at code 128, without reference and output
     - 0.431 mA
     - 0.359 to 0.511 mA
     - extracted
     - supply
   * - Start-up after a 10 us supply ramp, VG and VBUSREF within 1 % (register in reset)
     - 5.9 us
     - up to 9.8 us
     - extracted
     - startup
   * - VG, V(N1), V_L at code 255
     - 0.762 V, 0.115 V, 86 mV
     - 0.739 to 0.847 V, 0.094 to 0.115 V, 86 to 103 mV
     - extracted
     - linearity
   * - Smallest ladder overdrive
     - 0.341 V
     - 0.247 V (ss_cold) to 0.508 V
     - extracted
     - linearity
   * - Full scale
     - 511.4 uA
     - 509.6 to 511.8 uA
     - model
     - model, model_corners
   * - DNL, INL
     - 0.024, 0.019 LSB
     - up to 0.113, 0.077 LSB
     - model
     - model, model_corners
   * - Full-scale settling (first order, time constant from the step deck)
     - 171 ns (27.4 ns)
     - 139 to 300 ns (22.3 to 48.1 ns)
     - model
     - model, model_corners
   * - Largest INL difference, model against transistors
     - 0.084 LSB (code 19)
     - (tt only)
     - model and extracted
     - model
   * - Register checks failed, unknown outputs after reset
     - 0, 0
     - (no corner)
     - RTL
     - logic
   * - Register route violations, slack slow and fast (5 % derate, 50 MHz)
     - 0, 0.341 ns, 0.114 ns
     - (one run)
     - flow
     - flow

The output current settles later than VG and VBUSREF, while the mirror's drain servo settles
through its filter: 20 us after the ramp the output at code 255 is not yet within 0.5 LSB of
its final value at any of the four corners (1.0 LSB above it at tt, 0.9 above at ss_cold,
9.9 below at ss_hot, 17.4 above at ff_hot), and at ff_hot and ss_cold it first rises above
full scale, to 841 and 741 uA. It comes within 0.5 LSB 26 us (tt) to 59 us (ss_hot) after
the ramp. In the same run at ff_hot, 20 us after the ramp, the servo's filtered copy of N1
reads 94 mV against N1's 110 mV, and the input unit's drain follows the filtered copy. These
figures come from one run at each corner of a deck kept outside the project and outside CI,
not a bench: the whole DAC with the extracted ladder in the benches' surroundings, supplies
and reference ramped together in 10 us, reset released and code 255 clocked in 0.8 us after
the ramp, the final value taken as the mean from 135 to 140 us after the ramp.

Figures
-------

``make plots`` draws the three curves below with doc/plots.py (matplotlib) from the model's
benches at each corner and a ripple sweep at tt, all on the extracted ladder; ``make
layout-image`` draws the layout.

.. image:: linearity.png

INL and DNL against code: the transistors' staircase at tt (inside the model bench, extracted) and
the model at each corner (the model bench at tt, model_corners elsewhere), its sections
taken from block runs at that corner.

.. image:: settling.png

Output current after the full-scale steps at tt (the model bench's step deck, extracted),
with the model's first-order step of the same time constant; the grey lines are the
0.5 LSB band.

.. image:: ripple.png

Output ripple amplitude at code 128 against the frequency of a 50 mV sine on every supply,
tt, extracted (tb/plots/ripple_sweep.spice, the ripple bench's surroundings); the dashed
line is the specification's 1 uA. Each point runs 4 us plus two periods and reads the last
two periods.

.. image:: ladder_layout.png
   :width: 100%

The drawn ladder, 236 by 81 um (layout/haald_ladder.tcl; the page "Ladder layout" explains
the array).
