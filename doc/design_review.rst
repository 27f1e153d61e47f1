HILGEM design review
====================

The plan was reviewed before design by reviewers who had no part in it, and a second review of the
plan added the cases C1 to C4. The first landing was then read and simulated (R10 to R20), and P1
and P2 were found later in the power bench. Each line gives the failing case, its severity, the fix and the
test or run that covers it. A fix that is not built yet is marked so, and its row stands in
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
     - WEN falls only after a replica WWL (a quarter of a row behind wwl_replica, R20) is below the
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
     - Decks hold the step short only through active windows, with a coarse maximum in holds;
       the column benches run each hold and each read as a transient of its own, and retention
       probes are holds of their own from the written levels.
     - CI prints each bench's CPU and wall time; the clean-clone run of 261dd6d took 74 minutes on
       8 cores and 508 CPU-minutes, over the 200 of the budget (README; pending, note on the CI
       budget)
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
     - Column 0 of the core is the drawn gc_column, simulated as its extracted netlist; the other
       fifteen are gc_column_est, the same schematic with estimated bitline wires.
     - function bench at every corner (row function)
   * - R10
     - A third of the transistor runs stop with 'timestep too small', and other data patterns stop
       the function bench at tt: after a quiet stretch the step control takes one long step into a
       switching event and the solution goes to NaN.
     - blocks every corner and mismatch row
     - The function bench starts at full supply with the column latches set and holds its step
       to 0.1 ns; the power bench has breakpoints through its supply ramp and its refresh. Every
       column read and write is a transient of its own, started from the storage nodes held at
       their levels, at trtol 1 with steps of at most 0.1 ns and the default abstol (holds keep the
       deck's own); one that still stops short is run again once at a quarter of the step (note on
       the column benches' step control).
     - in the clean-clone run of 261dd6d every run finished, none was run again, and every row was
       met but the model's at tt and 27 C (pending); the function bench with every row 0 and then
       every row 1 (make function-solid, outside CI, not rerun at the 0.1 ns step)
   * - R11
     - fs, a stored 0 read 70 mV above VREF: the predischarge returns 0.67 ns after SAE, before
       the latch has resolved, and flips it.
     - breaks margin near the trip point
     - The predischarge and the read word line are held until three delay cells after the far end
       of SAE, which covers a 40 mV decision at slow.
     - sense-window bench at slow and fs: the trip points are found by the margin search, then
       reads with VREF 40 mV either side of each must decide correctly (row sense_window) and the
       nominal margin must stay above 80 mV (row sense_margin); the planted circuit fault
       predischarge_early takes the release from SAE itself and must fail sense_margin
   * - R12
     - sf and fast, VWW 3.6 V: idle word-line drivers hold VWW across thick-oxide gates, and the
       word line overshoots VWW by up to 79 mV.
     - reliability
     - Cascoded level shifter and output stage, the pull-down's gate on VDD only (Thick-oxide
       stress). The write device's gate during a write of 0 is the one stated exception.
     - stress bench at fast and sf (rows stress_thick_vgs, stress_thick_vgd, stress_thin,
       wwl_overshoot)
   * - R13
     - The column rig carried a third of the array's SAE and RWL_EN loads, and the replica's read
       word line one read device.
     - optimistic access and margin
     - The rig carries the array's loads on every control net and word line; the replica word line
       carries a row's fifteen other read-device sources and its wire.
     - access bench on the loaded rig (rows read_access, sense_timing, refresh_cycle); the VREF
       bench reads column 0 of the macro and the rig side by side at equal storage-node levels
       (row rbl_agreement, 1.6 to 1.9 % at tt, slow and fs in a `signoff sim` run)
   * - R14
     - Any supply ramp: with VDD low every level shifter sits half-way and every write word line
       follows VWW.
     - corrupts data at power-up
     - Long thick-oxide PMOS devices gated by VDD hold each shifter deselected and its word line
       low while VDD is off. VDD is ramped first (datasheet supply order).
     - power-up bench, VWW first and VDD first (row powerup_wwl); the power bench checks that its
       refreshed row holds the checkerboard before and after (row power_checkerboard)
   * - R15
     - fast: the replica word line's detector output is kicked 0.45 V past the rails onto a
       thin-oxide gate.
     - thin-oxide overstress
     - Cascodes with their gates on the rails between the detector's devices and its output; the
       pmos side is 2 um wide so the output rises within 3 ns of the word line at slow (note on
       the refresh cycle with the extracted column).
     - stress bench, thin-oxide devices on nets of thick-oxide ones (row stress_thin)
   * - R16
     - SLEEP lowered and raised again while READY is low loses refreshes with CLK stopped.
     - silent data loss
     - The mode register leaves the asleep mode only on ``wake``, the CLK domain's acknowledge of
       SLEEP low, synchronised into the REFCLK domain, and ticks go to the CLK domain only in the
       awake mode. From the third CLK rise with SLEEP low CLK runs until SLEEP has risen again and
       5.2 us have passed (Control logic, Host protocol).
     - logic bench: SLEEP raised again 0 to 7.5 us after the REFCLK fall in steps of 10 ns with CLK
       stopped 5.2 us later, SLEEP lowered with CLK stopped and one to 300 CLK rises, the host
       rules checked at every CLK stop, every row's refresh gap and order; the planted fault
       sleep_sync_one_flop fails it
   * - R17
     - READY high with CLK stopped in SLEEP; an access at restart collides with a sleep refresh.
     - silent data loss
     - One domain owns the core at a time, set by the mode register and its synchroniser, and
       READY is low while SLEEP was high two rises earlier or the CLK domain does not own the core.
       The SLEEP and mode synchronisers of the CLK domain are reset high.
     - logic bench: CLK restarted 2 ns before SLEEP falls with an access presented, at phases across
       a REFCLK period and in the re-raise sweep; warm resets with CLK stopped and SLEEP high and
       CLK restarted 0 to 7.5 us later, with and without a write; core model of one-hot rows and of
       ROW, RD and WR held from GO to the fall of DONE
   * - R18
     - GO to DONE of 19.65 ns or more drops the next cycle without a sign.
     - silent data loss
     - GO is set at a start and cleared only by DONE. No cycle starts until the fall of DONE has
       passed a synchroniser, so a late cycle delays the next one by a CLK cycle.
     - logic bench: GO to DONE from 3 to 30 ns in steps of 0.5 ns under random traffic, every
       access and refresh counted as a cycle
   * - R19
     - Margin and retention printed as bounds.
     - the model can't be fitted
     - Both trip points are found as crossings by reads at stepped VREF from the same held state;
       retention is found by reads at the margin limit after holds of their own and refined to a
       bracket of 1.2.
     - margin and retention rows print values at their corners (clean-clone run of 261dd6d: margin
       157.8 mV at slow, retention 11.2 ms at fast, 89.3 ms at tt and 85 C); at tt and 27 C a
       transient does not resolve the leakage (note on retention at 27 C)
   * - R20
     - Refresh energy 9.1 pJ a row, more than twice what a refresh needs.
     - 7 % margin on the 4 uW row
     - The power bench drives each group of blocks from a supply of its own and prints the refresh
       energy of each; they add up to the total. The replica word line is a quarter of a row
       behind a driver whose output stage is scaled to match (wwl_replica), the read-data flops
       see no clock in a sleep refresh, one inverter serves all falling-edge REFCLK flops, each
       column writes back its own latch (P1), the word-line drivers have no separate gate_up leg
       and the drawn column's switching lines are short (P2). Notes on the refresh energy of a
       sleep refresh, on crossover in the word-line driver and on the refresh energy of the drawn
       columns.
     - power bench at tt with every column drawn (row retention_power and its parts); access
       bench at every corner for the replica's tracking (rows write_release and refresh_cycle);
       logic bench
   * - P1
     - tt, checkerboard row refreshed after its neighbour: every QC, multiplexer and DC line
       switches, 4.07 uW.
     - misses 4 uW
     - Each column writes back its own latch.
     - power bench, row 2 after row 1
   * - P2
     - tt, every column drawn: the drawn periphery's wires switch in every refresh, 4.68 uW.
     - misses 4 uW
     - Word-line driver without the gate_up leg; Q and WB risers on Metal4, shorter
       sense-amplifier lines.
     - power bench with every column drawn

Control-logic change
--------------------

The repair of R16 to R18 (Control logic, mode handshake and cycle interlock) was reviewed in its
written form, before it was built, by a reviewer who had no part in it and was given only the
specification and the change. The reviewer worked the sequences through an event model of both
clock domains with metastable first synchroniser flops. Four faults were found.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - RST_N released with SLEEP high and CLK stopped; the mode is asleep. CLK restarts about 0.5 us
       after a REFCLK rise with a write presented: with the CLK-domain SLEEP synchroniser reset low,
       READY is high at the second rise while the synchronised mode still shows its reset value,
       and the write drives ROW, RD and WR on top of the direct refresh (104 of 300 restart phases).
     - corrupts the array
     - Both flops of the CLK domain's SLEEP synchroniser, and its mode synchroniser, reset high.
     - logic bench: 202 warm resets with CLK stopped and SLEEP high, CLK restarted 0 to 7.5 us
       later, with and without a write
   * - L2
     - Asleep with CLK stopped, SLEEP lowered, CLK runs for three or more rises and stops again: the
       wake acknowledge stays high, the mode goes awake about three REFCLK falls later and every
       later tick is sent to the stopped CLK domain (33 ticks lost in a row).
     - silent data loss
     - A protocol rule (Control logic, Host protocol): from the third CLK rise that finds SLEEP
       low, counted across stops, CLK runs until SLEEP has risen again and 5.2 us have passed.
     - logic bench: one to 300 CLK rises with SLEEP low after a stopped sleep; the bench's host
       monitor flags the reviewer's sequence as a broken rule
   * - L3
     - The worst refresh gap of a row is 40.06 to 40.14 us, against a 40 us refresh interval.
     - low: retention is tens of milliseconds at fast
     - The bound, 16 REFCLK periods plus 140 ns, is stated in the README and datasheet; margin is
       measured at 40 us and retention is tens of milliseconds at fast.
     - logic bench prints the worst gap of every row (40.114 us)
   * - L4
     - A stop time sized for two-cycle accesses cuts off the function bench's read-back where
       every access takes three cycles (GO to DONE of 19.65 ns or more).
     - false function result
     - The function bench stops on its host's last check, within 4.5 us.
     - function bench at every corner (2.70 us at tt)

Write-back change
-----------------

The repair of P1 (write driver, column, core and control logic) was reviewed in its written form,
before it was built, by a reviewer who had no part in it and was given only the specification and
the change. The reviewer ran the logic's sequences in Icarus and simulated the new write driver at
every corner. A write-back of a 1 reaches WBL 0.34 ns after WEN at slow, inside the 0.48 ns delay
cell before the word line, and WB falls 0.16 ns after its CLK edge at slow, ahead of WEN in a host
write. Two faults were found.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - A host access starts, CLK stops before the rise that clears its registers, and a sleep
       refresh follows. WB and DC come from the access registers alone, so the refresh writes 0
       or the host's data into every row it refreshes.
     - corrupts the array, if a sleep refresh can meet a set access register
     - WB is also held high by the sleep refresh's own active signal, and DC carries data only
       while WR is high and RD low. The logic bench's sequences did not reach the case with the
       unfixed logic.
     - logic bench: the core model flags a refresh with WB low or DC not 0 and a host access with
       WB high (986084 checks, 0 failures)
   * - W2
     - The energy figures came from sixteen schematic columns, without an all-0 row after an
       all-1 row and without a wire estimate for Q's run up to the write driver.
     - low, but the row is binding
     - The power bench simulates every column as drawn, and the schematic column carries the
       extracted loads of its column-level lines, Q's included (P2, note on the refresh energy of
       the drawn columns, with two data patterns over four rows).
     - power bench at tt

Read-data register change
-------------------------

The read-data register's clock (H1) was changed in its written form, before it was built, after a
review by a reviewer who had no part in it and was given only the specification and the change. The
reviewer modelled the ``finished`` synchroniser and the new load in Icarus with a 0.5 ns DONE.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - H1
     - Host reads through the synthesised logic returned 0x0000: ``q`` was clocked by DONE (0.3 to
       1.1 ns high) through one unbuffered nor3_1.
     - breaks function
     - ``q`` loads at the CLK fall that clears ``busy``.
     - host bench, row host_reads
   * - H2
     - The load comes 10 to 30 ns after DONE. If the column latch reset with SAE, ``q`` would take
       the reset value.
     - breaks function, if so
     - None needed: the sense amplifier's NOR latch holds QC until the next sense.
     - host bench, Q read at the CLK fall after DONE has fallen
   * - H3
     - A read, then SLEEP and CLK stopped before the load, then a sleep refresh: ``q`` would load
       the refreshed row on wake.
     - not reachable under the protocol
     - None: CLK runs 5.2 us after SLEEP rises, and a sleep refresh starts at least 3.75 us after
       it, so the load (within three CLK cycles of the start) comes first.
     - none beyond the logic bench's monitor, which fails any CLK stop that breaks the host rules
   * - H4
     - The ``finished`` flop and the clear of GO still run on the short DONE pulse, which the
       constraints declared as a 20 ns clock.
     - lock-up, if a synthesis ever weakened it
     - The done clock is declared high for 0.3 ns, and the flow's figures include the worst
       pulse-width slack.
     - flow bench (rows flow_slack_slow, flow_slack_fast); done_high_ns in the host bench
   * - H5
     - Q is now launched by a CLK fall and qc crosses into the CLK domain.
     - unchecked paths
     - Q has an output delay against clk, and qc an input delay against clk with the reason in the
       constraints.
     - flow bench

