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

Figures from ``signoff sim signoff/haald.toml`` at tt, ss_cold, ss_hot and ff_hot, one bench
at one corner, with the extracted ladder and every other cell from its schematic (see the
README for the runs and the pending list for what is not met).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - Range over corners
     - Bench
   * - Full scale, code 255
     - 512.0 uA
     - 505.4 to 514.6 uA
     - function
   * - Zero-code current
     - 1.01 uA
     - 0.87 to 1.20 uA
     - linearity
   * - DNL, INL (nominal)
     - 0.051, 0.074 LSB
     - up to 0.143, 0.177 LSB
     - linearity
   * - Smallest step, 30 mismatch seeds at tt
     - 0.166 LSB
     -
     - linearity
   * - Full-scale settling to 0.5 LSB
     - 62 to 171 ns
     - up to 300 ns (ss_hot)
     - settling
   * - Output ripple, 50 mV at 1 MHz on VDD
     - 0.44 uA
     - 0.36 to 0.60 uA
     - ripple
   * - Full-scale change, IOUT 0.5 to 1.0 V
     - 0.004 LSB
     - up to 0.010 LSB
     - compliance
   * - Supply current at code 128, without reference and output
     - 0.431 mA
     - 0.359 to 0.511 mA
     - supply
   * - Start-up after a 10 us supply ramp
     - 5.9 us
     - up to 9.8 us
     - startup
   * - VG, V(N1), V_L at code 255
     - 0.762 V, 0.115 V, 86 mV
     - 0.739 to 0.847 V, 0.094 to 0.115 V, 86 to 103 mV
     - linearity

Figures
-------

.. image:: linearity.png

INL and DNL at tt from the linearity bench on the schematic, the ladder's included
(``make plots``, which needs matplotlib).

.. image:: settling.png

Output current after the full-scale steps at tt from the settling bench on the schematic,
the ladder's included (``make plots``); the grey lines are the 0.5 LSB band.
