Control logic flow
==================

The control logic (module hilgem_ctrl, every file in rtl/) is placed and routed as a block of the
kit's standard cells by the stock OpenROAD-flow-scripts (ORFS) flow for ihp-sg13g2. The block is
then timed at the kit's slow and fast library corners with parasitics extracted from its routed
wires. ``make flow`` runs both and prints three figures, which the bench ``flow`` in
signoff/hilgem.toml holds to the rows flow_routing, flow_slack_slow and flow_slack_fast.

Flow
----

ORFS runs from ``$FLOW_HOME`` (``/opt/orfs/flow`` by default) in ``build/flow/``, with
``flow/config.mk`` as its design configuration and ``flow/constraint.sdc`` as its constraints. It
reads the same RTL list as ``synth/synth.mk`` and synthesises it with its own Yosys script, so its
netlist is not the one that ``synth/hilgem_ctrl.ys`` maps for ngspice. The flow runs synthesis,
floorplan, placement, clock tree synthesis, global and detailed routing, fill and the final report
on two threads. It is rerun from the start whenever the RTL, the configuration or the constraints
change.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - CORNERS
     - slow fast
     - timing repair at both library corners, not at the typical one alone
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 30 %, 0.55
     - at 40 % detailed routing took 99 s against 46 s
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - the kit's Liberty limits every net to a fanout of 8, the clock tree's too
   * - HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN
     - 0.1 ns
     - repair leaves a margin for the extraction corners that the flow does not see
   * - MAKE_TRACKS
     - 0.48 um in x, 0.42 um in y, Metal1 to Metal5
     - the platform's tracks miss the cells' pin grid
   * - FASTROUTE_TCL
     - layer adjustment 0.3
     - with the tracks above, global routing took 11 s instead of 60 s
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - no decap cells, because fill is placed after detailed routing and the router does not check it again

``flow/timing.tcl`` then times ``6_final.odb`` in one OpenROAD session for each library corner,
with only that corner's Liberty loaded. It reads the committed SDC, propagates the clocks, extracts
the parasitics with the kit's OpenRCX rules and reports ``check_setup``, the worst paths, the worst
clock pulse-width check and the worst setup and hold slack. ``flow/figures.py`` reads the detailed router's count of violations
(``detailedroute__route__drc_errors`` in ``5_2_route.json``) and the two timing reports.

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
     - Extraction rules
   * - slow
     - sg13g2_stdcell_slow_1p08V_125C
     - ihp-sg13g2.max.magic.rules
   * - fast
     - sg13g2_stdcell_fast_1p32V_m40C
     - ihp-sg13g2.min.magic.rules

The kit's standard-cell Liberty has its slow and fast corners at 125 C and -40 C only, so both
library corners lie outside the macro's 0 to 85 C range.

The script exits with an error, and prints no figure, if a report or the router's count is
missing or cannot be read, if the pulse-width check or a slack is missing or is not a finite
number, or if ``check_setup`` found an unclocked or unconstrained point. A flow that fails stops ``make`` with the end of its log
(``build/flow/flow.log``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - flow.route_violations
     - violations left by the detailed router
   * - flow.slack_slow_ns
     - worst of setup, hold and clock pulse-width slack at the slow corner, recovery and removal
       included
   * - flow.slack_fast_ns
     - the same at the fast corner

Clocks and constraints
----------------------

.. list-table::
   :header-rows: 1

   * - Clock
     - Port
     - Period
     - Registers
   * - clk
     - clk
     - 20 ns (50 MHz)
     - access, ready, refresh slot, synchronisers of asleep and tick_toggle
   * - refclk
     - refclk
     - 2500 ns (400 kHz)
     - refresh sequencer
   * - done
     - done
     - 20 ns, high for 0.3 ns
     - ``finished``, and the clear of both go registers

The three clocks are declared asynchronous to each other. Every path between them crosses through
a two-stage synchroniser, through the refresh count (which changes on refclk falling edges, well
away from the clk edge that reads it), through the rd and wr lines (held for the whole cycle that
done ends), or through the asynchronous clear of go. qc also reaches dc through gates alone for
the refresh write-back, which the timing generator times. Clock uncertainty is 0.2 ns for setup and
0.05 ns for hold. Cell and net delays are derated by 5 % (0.95 early, 1.05 late).

.. list-table::
   :header-rows: 1

   * - Ports
     - Clock
     - Delay, max and min
   * - rst_n, sleep, ce, we, a, d
     - clk
     - 6 ns and 0 ns input
   * - qc
     - clk
     - 0 ns and 1 ns input
   * - ready, row, go, rd, wr, dc
     - clk
     - 6 ns and 0 ns output
   * - row, go, rd, wr, dc
     - refclk
     - 750 ns and 0 ns output
   * - q
     - clk
     - 6 ns and 0 ns output

Every input is driven by sg13g2_buf_4, and every output carries 10 fF. q is loaded at the clk fall
at which the cycle's done fall has passed both ``finished`` synchroniser flops. qc has settled in
the column latches before done falls, so before the clk rise that precedes that fall, and the
latches hold it until the next sense, which no cycle starts before the following rise, so qc is
timed as launched at that rise. done is high only while it clears go, 0.33 ns at fast and 1.06 ns
at slow in the host bench (run host_all), and its waveform gives it 0.3 ns at both library corners,
so the pulse-width check of the ``finished`` flop sees the real strobe.

Results
-------

From ``make flow`` on the control logic with the read-data register on CLK (section Registers and
signals of the control logic's document), ORFS and OpenROAD 26Q2, run in the working tree of the
commit that made the change, before the sign-off run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - Die
     -
     - 180.99 by 180.99 um (32,757 um2), core 20,891 um2
   * - Cells, fill aside
     -
     - 526 (8,722 um2, 42 % of the core), of which 78 flip-flops
   * - Routing violations
     - 0
     - 0
   * - Slack at slow
     - at least 0 ns
     - 0.082 ns (pulse width 0.082 ns, setup 1.778 ns, hold 0.314 ns)
   * - Slack at fast
     - at least 0 ns
     - 0.106 ns (pulse width 0.226 ns, setup 3.000 ns, hold 0.106 ns)

ORFS's synthesis gives 315 cells (6,394 um2). The flow adds 163 repair and hold buffers and the
clock trees of the three clocks (37 clock buffers and 29 clock inverters). The worst pulse-width
check is the ``finished`` flop's clock low phase, which is DONE's 0.3 ns high time after its
inverter, against 0.23 ns required by the slow library at 125 C, where a real DONE is 1.06 ns long.
The worst setup path at both corners runs from ``finished_seen``, a CLK-fall flop, to READY, which
has half a period less its 6 ns output delay. The worst hold paths run from SLEEP into the first flop
of its CLK-domain synchroniser and from d to write_data, because the host inputs have no hold budget
(0 ns minimum delay).

Limitations
-----------

- The release of rst_n is timed only at the clk registers. At the refclk and done registers it is
  asynchronous, and the RTL has no reset synchroniser.
- The detailed router skips the via enclosure rules written as LEF58_ENCLOSURE without a cut
  class (warning DRT-0349). ORFS's ``make drc`` target, run once by hand on this layout and not
  part of the bench, found 15 violations in the kit's minimal KLayout deck. All of them are density
  rules (AFil, GFil, M1.j to M5.j, M1Fil to M5Fil, TM1.c, TM2.c), because the block has no metal
  fill of its own.
