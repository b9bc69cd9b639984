Real-number model
=================

model/haald_model.sv is a SystemVerilog model of the DAC in real numbers. Its output current
is the keep-alive, plus the section current of every bit that is set, plus the output
conductance times the output voltage's distance from the voltage at which the sections were
measured:

    I(IOUT) = KEEP_ALIVE + sum over set bits k of SECTIONk + OUTPUT_CONDUCTANCE x (V(IOUT) - OUTPUT_VOLTAGE)

The current follows a change of that value with a first-order response of time constant
TAU_NS, advanced by its exact step response every STEP_NS (0.5 ns). A code with an unknown
bit gives a NaN current, so an undefined register cannot pass for a valid code.

.. list-table::
   :header-rows: 1
   :widths: 28 14 58

   * - Parameter
     - Default
     - Taken from (model bench)
   * - SECTION0 to SECTION7
     - 2^k x 2 uA
     - code 85 with bit k flipped, against code 85 (sections deck)
   * - KEEP_ALIVE
     - 1 uA
     - the current at code 0 (sections deck)
   * - OUTPUT_CONDUCTANCE
     - 0
     - code 255 while the load's supply ramps from 1.25 to 1.55 V (sections deck)
   * - OUTPUT_VOLTAGE
     - 0.7 V
     - V(IOUT) at code 255 with the load's supply at 1.25 V (sections deck)
   * - TAU_NS
     - 27 ns
     - the slower full-scale step's settling time to 0.5 LSB divided by ln(span / 0.5 LSB)
       (step deck)

The defaults are the ideal transfer, and the register's bench uses them.

Model bench
-----------

The command bench model (tb/model/model_bench.py) lists the six leaf cells, so it simulates
the extracted ladder and the other cells' schematics, exactly as the DAC's other benches do.
At its corner it runs two decks of haald_core in the linearity bench's surroundings:

* tb/model/sections.spice holds codes 0, 85, 85 with each bit flipped in turn and 255, 20 us
  each, then ramps the load's supply under code 255. About 50 s at tt.
* tb/model/step.spice steps the code from 0 to 255 at 5 us and back at 15 us through
  200 ohm, measures each step's settling as the settling bench does, and writes the
  waveform for the datasheet's figure. About 40 s at tt.

The sections are taken about code 85 rather than from code 0, because the current at code 0
sits about 0.1 uA (0.05 LSB) below the line through the other codes. Sections taken as one
bit against code 0 carried that offset into every bit, which put the sum 0.31 LSB above the
code-255 current and the model's INL 0.186 LSB from the transistors' at code 192. About code
85 the difference was 0.085 LSB.

The model then sweeps the 256 codes in Icarus (tb/model/haald_model_sweep.sv) with its
output voltage held at OUTPUT_VOLTAGE, so the conductance term is zero in the sweep, and
python/haald_lin turns the sweep into DNL and INL. The bench model also runs the
transistors' staircase and compares the two INL curves code by code. The staircase is the
linearity bench's, in two halves side by side (tb/model/staircase.spice): bits 0 to 6 step
through the first 128 slots of tb/codes_gray.spice, 10 us each, while bit 7 sits at 0 in
one run and at VDD in the other, so the two runs together hold every code once. Each half
takes about half of the linearity deck's time, and at tt the two halves gave DNL 0.051 and
INL 0.074 LSB, the linearity bench's own figures to the printed digits. The halves are there for CI
time: sign-off starts this bench after the linearity bench's 34 runs, and with the whole
staircase in one run it was the last job to finish, about 70 s after all others.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Figure
     - Source
     - Meaning
   * - model_full_scale_ua
     - model
     - the model's code-255 current; row model_full_scale
   * - model_dnl_lsb, model_inl_lsb, model_step_min_lsb
     - model
     - DNL, INL and smallest step of the model's sweep; rows model_dnl and model_inl
   * - model_settle_ns
     - model
     - full-scale step of the model to 0.5 LSB
   * - model_fs_change_lsb
     - model
     - change of the code-255 current as IOUT moves from 0.5 to 1.0 V
   * - section0_ratio to section7_ratio
     - extracted
     - each section against 2^k x 2 uA
   * - keep_alive_ua, output_conductance_ns, settle_blocks_ns, tau_ns
     - extracted
     - the other parameters, from the block decks
   * - superposition_error_lsb
     - extracted
     - measured code-255 current less the model's
   * - extracted_dnl_lsb, extracted_inl_lsb
     - extracted
     - the transistors' staircase's DNL and INL (bench model)
   * - inl_error_lsb, inl_error_code
     - both
     - largest difference of the two INL curves, and its code (bench model); row model_agreement

"Extracted" means the DAC with the extracted ladder and every other cell from its
schematic, as in the rest of the datasheet.

Rows of the model's own figures
-------------------------------

A slip that moves the model and the transistors together leaves model_agreement met, so the
model's own full scale, DNL and INL are project rows at the specification's limits for the
DAC (full scale 484.5 to 535.5 uA, DNL 0.8 LSB, INL 1.0 LSB) at every corner:
model_full_scale, model_dnl and model_inl. They read the bench model_corners, the same
script with --model-only: the two block decks side by side, then the model's sweep, without
the staircase (54 s at ss_hot). Sign-off runs it at all four corners, and the bench model,
with the staircase, at tt alone for model_agreement; at tt the two block decks therefore
run twice.

The planted fault signoff/faults/core_msb_bits_crossed.patch crosses D6 and D7 at the switch
drivers in haald_core, a wiring slip at the top level, so that D6 steers the 256 uA section.
The sections deck then reads bit 6 at 2.00 and bit 7 at 0.50 of their weights, the model's
full scale stays at 511.0 uA, and its DNL reads 128.0 LSB and its INL 64.0 LSB (signoff sim
of the model bench at ss_cold on a copy with the patch applied, before the model's rows
moved to model_corners, which runs the same decks); the fault names the row model_dnl, so
sign-off simulates model_corners alone under it.

Register bench
--------------

The command bench logic runs tb/logic/haald_logic_bench.sv in Icarus around rtl/haald_ctrl.sv
and the model with its default parameters. It checks the model's current against
1 uA + code x 2 uA within 0.1 LSB, 1 us after every clock edge, for every code upwards,
every code downwards and 256 codes from a fixed seed. Before each edge it also checks that
the current still belongs to the previous code. The reset test asserts RST_N from power-up
with the clock stopped and counts the register's unknown bits and an unknown current
(reset_unknowns). A second reset, asserted between clock edges after code 255, must clear
the register within 1 ns.

The planted fault signoff/faults/ctrl_reset_synchronous.patch drops RST_N from the
register's sensitivity list. The reset test then reads 8 unknown bits and an unknown
current (reset_unknowns = 9), and the bench reports 5 failed checks.

Results
-------

Each column is one run of ``signoff sim signoff/haald.toml BENCH --corner CORNER --samples 0``
on this tree, BENCH being model at tt and model_corners elsewhere. Sections, keep-alive, conductance and settling come from the block decks
(extracted ladder, other cells from schematics), the DNL, INL, settling and compliance of
the model from its sweep in Icarus, and the comparison from the transistors' staircase at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Section ratios, bits 0 to 7 (extracted)
     - 0.995 to 1.002
     - 0.992 to 1.002
     - 0.989 to 1.029
     - 0.989 to 1.002
   * - Keep-alive (extracted)
     - 1.005 uA
     - 0.869 uA
     - 0.905 uA
     - 1.204 uA
   * - Output conductance (extracted)
     - 14.4 nS
     - 21.1 nS
     - 35.1 nS
     - 30.8 nS
   * - Full-scale settling, blocks (extracted)
     - 170.6 ns
     - 139.0 ns
     - 300.0 ns
     - 170.2 ns
   * - Time constant (extracted)
     - 27.4 ns
     - 22.3 ns
     - 48.1 ns
     - 27.3 ns
   * - Code-255 current less the model's (extracted)
     - 0.129 LSB
     - 0.152 LSB
     - 0.249 LSB
     - 0.321 LSB
   * - Full scale (model)
     - 511.4 uA
     - 510.8 uA
     - 509.6 uA
     - 511.8 uA
   * - DNL, INL (model)
     - 0.024, 0.019 LSB
     - 0.037, 0.038 LSB
     - 0.061, 0.064 LSB
     - 0.113, 0.077 LSB
   * - Smallest step (model)
     - 0.987 LSB
     - 0.977 LSB
     - 0.939 LSB
     - 0.983 LSB
   * - Full-scale settling (model)
     - 170.5 ns
     - 138.6 ns
     - 300.3 ns
     - 170.4 ns
   * - Full-scale change, IOUT 0.5 to 1.0 V (model)
     - 0.0036 LSB
     - 0.0053 LSB
     - 0.0088 LSB
     - 0.0077 LSB
   * - DNL, INL (extracted, transistors' staircase)
     - 0.051, 0.074 LSB
     -
     -
     -
   * - Largest INL difference, model against extracted
     - 0.084 LSB (code 19)
     -
     -
     -

The columns come from ``make plots`` on this tree: the bench model at tt and model_corners
at the other three corners. The model bench took 1 min 59 s at tt alone and 2 min 41 s
beside six other runs, where the staircase's halves set its length, and model_corners 54 s
at ss_hot, each deck on one thread. The register's bench takes about 5 s.

The model matches the transistors' INL at tt to 0.084 LSB, which is about the
transistors' own INL (0.074 LSB). Being a sum of sections, the model cannot hold the
0.05 LSB step between code 0 and code 1, so its largest difference falls at a low code.
