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
     - Input unit and eight equal output units (W = 40 um, L = 2 um each). A PMOS-input
       servo drives the input unit's gate so that its drain, the IREF pin, sits at
       V(N1); input and outputs then share Vgs and Vds in any region. The output gates
       see the servo through an 80 kohm rppd and 10 pF cap_cmim. N1 reaches the servo
       through a 2 us rppd/cap_cmim filter so that a code step's dip on N1 does not move
       the mirror gate. 10 uA from VDD.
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
     - Two-stage Miller OTA (PMOS pair 120/4 um with its wells on the tail, cascoded NMOS
       mirror, NMOS second stage) driving an NMOS cascode of 48/0.5 um. A folded cascode
       could not reach the 0.25 V gate that the cascode needs at 1 uA at ff_hot. The
       inverting input is a pin of its own (SENSE), joined to the bus in haald_core.
   * - haald_bias
     - Self-biased bandgap current from diode-connected pnpMPA transistors with start-up;
       VBUSREF is that current in an rppd, filtered to an 8 kHz pole, with an NMOS
       fast-charge switch across the filter resistor released by a timer. VG comes from
       a 1/16 replica unit servoed to an rppd, through a flipped-follower buffer with
       80 pF of cap_cmim. Keep-alive sinks of 1 uA (OUTBUS) and 64 uA (DUMPBUS), bias
       sinks of 10, 10 and 5 uA, and a 1 kohm rppd bridge from OUTBUS to DUMPBUS.
   * - haald_ioutb
     - PMOS from VDD to IOUTB, gate on VSS, for an IOUTB pin left open.
   * - haald_ctrl
     - 8-bit register, asynchronous active-low reset, mapped by Yosys to eight
       sg13g2_dfrbpq_1; spice/gen_haald_ctrl.py writes its netlist.

The pins are listed in the datasheet.

Loop probes
-----------

Every feedback loop in the core senses on a pin of its own: the two regulated cascodes
(SENSE), the mirror servo (ISENSE), the VG servo (VGSENSE) and the VG buffer (OGATE
against NXG). spice/haald_core.spice wraps haald_core_open and joins each pair with a
shared net, so the product contains no element between them. The loop bench instantiates
haald_core_open and inserts a Middlebrook double-injection probe (a 0 V source and an AC
current source) at each pair in turn.

Benches
-------

Every bench is a plain ngspice deck under tb/ with the plan's surroundings in
tb/fixture.spice: a 64 uA reference with 10 Mohm and 0.5 pF across it from its own supply,
the driver's diode-connected sg13_lv_pmos (100/0.5 um) with 1 pF at IOUT from its own
supply, IOUTB on its own supply, and digital inputs through 200 ohm.

* linearity steps haald_core through the 256 codes in a transient, in Gray order, holding
  each code 20 us (tb/codes_gray.spice). A DC sweep needs gmin stepping at nearly every
  code with this bias and takes about an hour, while every slot of the staircase ends at
  its DC point (checked against operating points at codes 0 and 16 to 20). The product
  code in python/haald_lin turns the sweep into DNL, INL and the smallest step.
* settling clocks codes 0, 255, 0, 255 through the register, each held 10 us, and judges
  each step against the mean of the last microsecond of its hold.
* function powers the whole DAC up in 10 us, releases reset at 30 us and loads codes 0,
  128 and 255; fs_ua is the mean over the last microsecond of a 10 us hold.
* open_dump compares a DAC whose IOUTB is open with one whose IOUTB is tied, at codes 1,
  128 and 255. Its row is the project's own (at most 0.5 LSB).
* loop, ripple, compliance, supply and startup follow the plan's bench table.
* tb/offset.spice, run by `make offset`, moves the dump loop's reference by -0.5, 0 and
  +0.5 mV through a source in series with its sense pin, outside CI.
* tb/blocks/ holds block benches of haald_bias and haald_regcas, run by
  `make blocks CORNER=tt`.

Project rows
------------

signoff/haald.toml adds rows of the project's own to the locked ones: open_dump,
stability_mirror, stability_vg_servo and stability_vg_buffer (each at least 45 degrees,
every corner).
