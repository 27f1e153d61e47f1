HILGEM design review
====================

The plan was reviewed before design by reviewers who had no part in it, and a second review of the
plan added the cases C1 to C4. Each line gives the failing case, its severity, the fix and the test
or run that covers it. A fix that is not built yet is marked so, and its row stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - ff, 1.32 V, 3.6 V, 85 C, bcs capacitor: a stored 1 leaks through a thin-oxide read device and a
       short write device, and retention falls below 50 us.
     - breaks retention and margin
     - Thick-oxide read device (sg13_hv_pmos, no gate current in the kit's model). The cell bench
       gives 0.43 pA from a held 1 at the fast corner, all of it the write device's channel, so the
       write device is 0.3 by 1.0 um rather than 2.0 um and the MIM stays 2.6 by 2.6 um
       (Cell sizing).
     - cell bench at every corner (row cell_leakage); rows retention_fast and margin_40us
   * - R2
     - Any corner, refresh of a checkerboard row: a NAND SR latch behind a PMOS-input StrongARM
       forces both outputs high during reset and writes back one constant.
     - breaks function
     - NOR SR latch, which holds at (0, 0); the column drives QB, the stored bit, as its data.
     - function bench, with an awake refresh of a written row before it is read back (rows
       function_typical and function)
   * - R3
     - SLEEP raised around a REFCLK edge: a tick is lost in a stopped CLK domain, or a direct
       refresh starts inside an access.
     - breaks function, silent data loss
     - Mode register and row counter change on REFCLK falling edges, ticks act on rising edges.
     - logic bench (tests/logic): SLEEP swept across REFCLK edges, refreshes counted per row
   * - R4
     - sf, writing a 1: WBL released while the slow WWL fall still leaves the write device on.
     - breaks function at sf
     - WEN falls only after a replica WWL (a 17th wwl_driver with a row of gate load) is below the
       write device's threshold, detected by a thick-oxide inverter.
     - timing bench, own row write_release at every corner; row function at sf
   * - R5
     - fast and sf, VWW 3.6 V: thick-oxide devices see more than the 3.3 V rating.
     - reliability
     - Every thick-oxide device at the rating's length or longer; the level shifter's pull-downs
       are core switches under thick-oxide cascodes.
     - stress bench, not built yet (pending)
   * - R6
     - Reading a stored 1: kickback of the sense amplifier moves a floating RBL and a shared VREF.
     - breaks margin
     - VREF at 0.3 V with 3 pF of MIM (a share in every column); input pair with its sources on VDD
       and the clock switches in the drain legs (note on sense amplifier kickback).
     - margin bench with RBL floating and trip point from stepped VREF; VREF bench with 16
       amplifiers firing, not built yet (pending)
   * - R7
     - Typical, refresh of a checkerboard: read current through clamping cells while RWL stays
       high, and an RWL driver too weak for 16 read currents.
     - power margin, access time
     - RWL_EN falls with SAE; the RWL driver's pull-up is 16 um wide.
     - access bench with a full row of read devices (droop_mv); row retention_power
   * - R8
     - The sign-off run takes hours at a fixed fine step.
     - CI limit
     - Decks leave the step to the sources' breakpoints and the error control, with a coarse
       maximum in holds; retention comes from one hold transient with log-spaced probes.
     - CI prints each bench's time; a clean-clone CI run took 44 minutes on 8 cores, the
       function bench up to 30 minutes a corner (README)
   * - R9
     - The replica bitline is clamped by its own dummy read devices and SAE never fires.
     - breaks function
     - Dummy read devices have their gates at VDD.
     - timing bench, replica crossing at every corner
   * - C1
     - SLEEP raised 100 ns before a REFCLK rise: READY falls for that refresh, the host stops CLK,
       and the next tick is lost.
     - breaks function, silent data loss
     - An ordinary refresh holds READY low at exactly one CLK edge; the host may stop CLK only
       after READY was low at two consecutive edges.
     - logic bench, case with SLEEP raised 100 ns before a REFCLK rise
   * - C2
     - fs, 85 C, a stored 0 read 40 us after writing: a bench that fires SAE itself senses later
       than the replica does and hides a small margin.
     - breaks margin
     - The margin and retention benches hold the timing generator, whose replica sets every sense
       instant, with mismatch in every sample.
     - margin and retention benches (benches/column_rig.spice)
   * - C3
     - A refresh discards an access sampled while READY was still high, and a host that takes READY
       at the edge loses a write silently.
     - breaks function
     - An access sampled at a CLK edge is performed only if READY is high at that edge; READY is
       driven low from a register one cycle before the refresh.
     - logic bench; function bench host honours READY the same way
   * - C4
     - The extracted column is never put back among schematic columns, so a bitline heavier than
       the replica's is not seen.
     - breaks function after layout
     - Once the column is drawn, one of the sixteen columns in the function bench is its
       extracted netlist, at every corner.
     - not built yet (pending)
