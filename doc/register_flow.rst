Register flow
=============

The code register haald_ctrl (rtl/haald_ctrl.sv) holds eight flip-flops, loaded from
D[7:0] on the rising edge of CLK and cleared by RST_N low. It is placed and routed by the
stock OpenROAD flow (ORFS, under ``$FLOW_HOME``) on the ihp-sg13g2 platform:

.. code-block:: sh

   make flow

The target runs flow/run.sh, which builds from the RTL into build/flow and prints three
figures. The same script is the bench ``flow`` of signoff/haald.toml, which judges them
against the rows flow_violations, slack_slow and slack_fast. A figure that can't be read
(the flow stops, a report is missing, or a line does not parse) makes the script exit
with an error and print nothing.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - route_violations
     - violations left by detailed routing, from the router's metric, checked against
       the count in its report
   * - slack_slow_ns
     - worst setup or hold slack at the slow corner (1.08 V, 125 C), with extracted
       parasitics
   * - slack_fast_ns
     - worst setup or hold slack at the fast corner (1.32 V, -40 C), with extracted
       parasitics

The slack is timed again after the flow, in a session of its own (flow/slack.tcl) that
reads the routed database, the extracted SPEF and the constraints in flow/haald_ctrl.sdc,
with propagated clocks. Setup, hold, recovery and removal checks all count.

Clock period
------------

The specification sets no clock for the register. The settling row allows one code every
200 ns (5 MHz), so nothing is gained by a fast register. It is timed at 50 MHz (20 ns),
ten times the code rate. Such a clock can be divided down from any controller clock on the
shared supply, and the register then closes with more than half a period of setup margin
at the slow corner, so the period never limits the choice of where the register is placed
beside the ladder.

Constraints
-----------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Constraint
     - Value
   * - Clock CLK
     - 20 ns
   * - Clock uncertainty
     - 0.2 ns setup, 0.05 ns hold
   * - Input delay (D, RST_N)
     - 8 ns (40 % of the period) late, 0 ns early
   * - Output delay (Q)
     - 4 ns (20 % of the period) late, 0 ns early
   * - Driver and load
     - sg13g2_buf_4 on every input, 10 fF on every output
   * - Derate
     - 5 % early and late, on cells and nets

The input budgets count from the ideal clock edge. With 0 ns early on the inputs, hold at
the fast corner is set by the clock tree's latency, so the flow adds delay cells behind the
input buffers.

Flow settings
-------------

The settings are in flow/config.mk. Those that differ from the platform's defaults are
listed here with their reasons.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Setting
     - Reason
   * - CORNERS = slow fast
     - the flow repairs one corner unless both are named; HOLD_SLACK_MARGIN is 0.05 ns
   * - DIE_AREA, CORE_AREA
     - a 75 um core, because the power grid's TopMetal1 straps fail (PDN-0185) in the
       44 um core that a utilisation of 20 % gives eight flip-flops
   * - CTS_CLUSTER_SIZE = 8, CTS_BUF_DISTANCE = 100
     - Liberty's fanout limit of 8 binds the clock tree too
   * - MAKE_TRACKS, FASTROUTE_TCL
     - the platform's tracks miss the cell grid; flow/tracks.tcl uses pitches of 0.48 um
       in x and 0.42 um in y on Metal1 to Metal5, and flow/fastroute.tcl a layer
       adjustment of 0.3
   * - FILL_CELLS, PRE_DETAIL_ROUTE_TCL
     - only sg13g2_fill_1 and sg13g2_fill_2, because decap cells break rule M1.b; they are
       placed before detailed routing (flow/fill.tcl), so the router sees them
   * - SYNTH_HDL_FRONTEND = slang
     - the RTL is read by the same frontend as rtl/synth.tcl

Every step uses two threads (NUM_CORES = 2). The flow has no random seed, and repeated runs
give the same database at each stage.

Results
-------

Run by ``signoff sim signoff/haald.toml flow --out /work/runs/flow/final -j 1``:

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Limit
   * - route_violations
     - 0
     - at most 0
   * - slack_slow_ns
     - 0.341
     - at least 0
   * - slack_fast_ns
     - 0.114
     - at least 0

Hold at the data inputs D sets both figures. The worst late check is the recovery of RST_N,
with 10.891 ns at the slow corner and 11.430 ns at the fast one. The synthesised register is eight sg13g2_dfrbpq_1,
and the routed block has 37 cells (with port buffers, clock buffers and nine
sg13g2_dlygate4sd3_1 for hold). The bench takes about one minute.
