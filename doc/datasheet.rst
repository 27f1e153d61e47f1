HILGEM datasheet
================

HILGEM is a 256-bit (16 words of 16 bits) two-transistor gain-cell eDRAM macro on IHP SG13G2 for
scratch storage beside a neural-network accelerator. A bit is charge on a storage node (SN) held by
a MIM capacitor, written through a thick-oxide NMOS (MW) from the write bitline (WBL) and read
through the gate of a thick-oxide PMOS (MR) onto a predischarged read bitline (RBL), which a
StrongARM latch compares with VREF. The macro draws no static current in its periphery and keeps
its data in SLEEP with CLK stopped, refreshing one row at each rising edge of a 400 kHz REFCLK, so
every row is refreshed every 40 us.

Cell
----

The usual 2T gain cell uses core devices, a word line at VDD and no added capacitor. Its write
device's subthreshold current empties a core-level storage node in microseconds when hot. HILGEM
spends write-rail swing and area on retention:

.. list-table::
   :header-rows: 1

   * - Change
     - Device
     - Figure that decided it
   * - Thick-oxide write device
     - MW, sg13_hv_nmos, W 0.3 um, L 1.0 um
     - 434 fA from a held 1 at fast and 85 C (cell bench), about 300 times less per um than
       sg13_lv_nmos, and no gate current
   * - Boosted write word line
     - WWL from VSS to VWW, 3.0 to 3.6 V
     - a thick-oxide device passes VDD only with its gate a threshold above it: the written 1 is
       1.19 V at fast, 1.09 V at tt
   * - Thick-oxide PMOS read device
     - MR, sg13_hv_pmos, W 1.0 um, L 0.5 um
     - no gate current from SN, and a 0.65 V threshold, so a 1 can fall to about 0.4 V before the
       read of a 1 loses its 80 mV margin
   * - MIM storage
     - cap_cmim 2.6 by 2.6 um, 10.5 fF, over the cell's devices
     - holds SN against word-line and read-word-line coupling; with 434 fA it gives 31.6 ms of
       retention at fast and 85 C

The drawn cell is 5.00 by 3.28 um, 16.4 um2 a bit, set by the MIM and its strap; the kit's 6T SRAM
bitcell takes 4.76 um2 a bit (its two-bit tile is 3.11 by 3.06 um), so the gain cell is 3.4 times
larger; the MIM, not the devices, sets its pitch.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - in
     - access clock, 50 MHz
   * - REFCLK
     - in
     - refresh clock, 400 kHz; one row is refreshed for each rising edge
   * - SLEEP
     - in
     - retention mode; CLK may be stopped under the protocol below
   * - RST_N
     - in
     - asynchronous reset, active low
   * - CE, WE
     - in
     - access enable and write enable, sampled at the CLK rise
   * - A[3:0], D[15:0]
     - in
     - row address and write data, sampled at the CLK rise
   * - Q[15:0]
     - out
     - read data
   * - READY
     - out
     - an access presented at a CLK rise is performed only if READY is high at that rise
   * - VREF
     - in
     - sense reference, 0.3 V from a source of 1 kohm or less
   * - VDD, VWW, VSS
     - supply
     - 1.08 to 1.32 V core, 3.0 to 3.6 V write word-line rail, ground

Host protocol
-------------

An access is presented at a CLK rise (CE high, WE, A and D) and presented again until READY is high
at the rise. A read's data appears on Q at the CLK fall before the next rise with READY high. While the
macro is awake READY is low at the rise after each access or refresh, and at the rise that an awake
refresh takes, so back-to-back accesses take two CLK cycles (three when a cycle's DONE falls after
the next rise, which the slowest corner does not reach).

::

    CLK     _|~|_|~|_|~|_|~|_|~|_|~|_|~|_|~|_
    CE,A    =X==W0==X==R3==X====R3===X=====
    READY   ~~~~~~~~|___|~~~|___|___|~~~~~~~   low after each cycle, and for an awake refresh
    GO      ____|~~|_______|~~|______|~~|___   self-timed, cleared by DONE
    Q       =================X==Q3=========   valid at the next rise with READY high

To sleep, the host raises SLEEP and keeps CLK running for at least 5.2 us (two REFCLK periods and
ten CLK cycles). READY is low from the third CLK rise after SLEEP rises. The host may then stop CLK,
and SLEEP may change while CLK is stopped; every REFCLK rise still refreshes one row. To wake, the
host runs CLK and lowers SLEEP, in either order, and waits for READY, which comes 5.1 to 7.6 us
later. From the third CLK rise that finds SLEEP low, counted across CLK stops, the macro is waking,
and CLK must keep running until SLEEP has been raised again and 5.2 us have passed.

::

    SLEEP   ___|~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~|_____________________
    CLK     |~|_|~|_|~  (5.2 us at least)  ~|_|          stopped          |~|_|~|_|~|_|~
    REFCLK  ~~|____|~~~~|____|~~~~|____|~~~~|____|~~~~|____|~~~~|____|~~~~|____|~~
    READY   ~~~~~|_________________________________________________ 5.1 to 7.6 us _|~~

RST_N is asynchronous and leaves the macro awake; a release with SLEEP high counts as a SLEEP rise.
A reset restarts the row count and loses one or two ticks when CLK is stopped through it, so the
contents must be written again after a reset. Every row is refreshed within 16 REFCLK periods plus
140 ns, 40.14 us at 400 kHz; the read-margin and retention rows hold 40 us after a write and far
beyond. doc/logic_change.rst gives the logic and its testbench.

Supplies
--------

VDD is ramped before VWW or with it. Every word line is held below the write device's threshold
while VDD is low (0.14 to 0.23 V at worst in the power-up bench with either supply first), but with
VWW held up long before VDD a row rises to 0.40 V at the fast corner.

Operation
---------

Every operation is one self-timed cycle started by GO from the control logic. The timing generator
releases the RBL predischarge and raises the selected read word line (RWL). A replica read device
on a copy of the RBL load, on a replica RWL with a row's load, fires the sense enable (SAE) when
its bitline crosses an inverter threshold. The predischarge and RWL are held for three delay cells
after SAE, so no latch is disturbed while it resolves a small input. For a write or a refresh the
write drivers then drive WBL, the write word line pulses to VWW, and the write drivers hold WBL
until a replica write word line has fallen below MW's threshold. DONE ends the cycle. In a refresh
each write driver takes the bit that its own column's latch has sensed, and in a host write its bit
of the write data, so a refresh sends no data through the control logic.

.. figure:: access_slow.png

   Read of a 0 and of a 1 at the slow corner (ss, 1.08 V, 0 C) on the extracted column with the
   array's loads: ``make datasheet-plots`` (access bench). Access, RWL at half swing to Q at half
   swing, is 5.34 ns.

Characteristics
---------------

Every figure is from the sign-off run of commit e1b2120 on a clean clone, where every run finished
and every row was met except the model's agreement at tt and 27 C (see Retention and read errors).
The power row is measured with all sixteen columns as drawn and extracted, and a row of ones
refreshed after a row of zeros, the dearest data measured, takes 3.86 uW (note on the refresh
energy of the drawn columns).

.. list-table::
   :header-rows: 1

   * - Row and limit
     - Figure (worst)
     - Corners
     - Source
     - Bench
   * - Checkerboard and inverse, 512 bits
     - 512 at every corner
     - all five
     - macro, column 0 extracted, control logic as RTL
     - function
   * - Host writes and reads through the synthesised logic, 32 bits
     - 32 at every corner
     - all five
     - macro, column 0 extracted, synthesised logic
     - host
   * - Read access, RWL to valid Q, at most 8 ns
     - 5.34 ns
     - slow
     - extracted column
     - access
   * - Retention, 30 samples, at least 50 us
     - 15.8 ms
     - fast
     - extracted column
     - retention
   * - Read margin 40 us after a write, 30 samples, at least 80 mV
     - 177.0 mV (slow), 223.1 mV (fs)
     - all five
     - extracted column
     - margin
   * - Retention power, at most 4 uW
     - 3.79 uW with the checkerboard stored, for a sleep refresh that follows the refresh of the
       neighbouring row (every column latch changes state)
     - tt
     - macro, every column extracted, synthesised logic
     - power
   * - Model against transistors, within 20 %
     - -12.6 % at fast; no transistor figure at tt and 27 C
     - fast, tt
     - model and extracted column
     - model
   * - Retention at tt and 85 C (stretch), at least 1 ms
     - 89.3 ms
     - tt
     - extracted column
     - retention
   * - Array read error 40 us after a write, at most 1e-9
     - 9.2e-115
     - fast
     - model
     - model
   * - Held-1 leakage, at most 10 pA
     - 433 fA
     - fast
     - extracted cell
     - cell
   * - WBL held until WWL below 0.5 V
     - 1.24 ns at least
     - all five
     - extracted column
     - access
   * - RWL_EN to SAE, at most 5 ns
     - 3.74 ns
     - slow
     - extracted column
     - access
   * - Refresh cycle, at most 18 ns
     - 16.69 ns
     - slow
     - extracted column
     - access
   * - RWL droop, at most 100 mV
     - 27.3 mV
     - fast
     - extracted column
     - access
   * - Reads 40 mV either side of the trip points
     - no wrong decision
     - slow, fs
     - extracted column
     - sense_window
   * - Sense margin of nominal devices, at least 80 mV
     - 176.8 mV
     - slow, fs
     - extracted column
     - sense_window
   * - Static thick-oxide VGS and VGD, at most 3.3 V
     - 2.52 V
     - fast, sf
     - extracted column
     - stress
   * - Thin-oxide stress, at most 1.65 V
     - 1.48 V
     - fast, sf
     - extracted column
     - stress
   * - Word line above VWW, at most 20 mV
     - 11.0 mV
     - fast, sf
     - extracted column
     - stress
   * - Word lines at power-up, at most 0.3 V
     - 0.23 V
     - all five
     - schematic
     - powerup
   * - VREF movement, at most 15 mV
     - 13.3 mV
     - all five
     - macro, column 0 extracted
     - vref
   * - Bits read wrong in the VREF bench
     - 0
     - all five
     - macro, column 0 extracted
     - vref
   * - Bitline at SAE, macro against rig, at most 10 %
     - 2.0 %
     - all five
     - macro and rig, extracted columns
     - vref
   * - Logic testbench failures, checks, unknown outputs
     - 0, 986084, 0
     - RTL
     - Icarus
     - logic
   * - Logic flow: routing violations, slack at slow and fast
     - 0, 0.082 ns, 0.106 ns
     - Liberty slow, fast
     - OpenROAD
     - flow

Thick-oxide stress
------------------

In idle no thick-oxide device holds more than 3.3 V across its gate (2.40 V at fast and 2.52 V at
sf, static, stress bench). The write rail forces one exception: during a write of 0 the write
device's gate is at VWW and its source at VSS, 3.6 V at fast and sf against the 3.3 V rating
(SG13G2 Process Specification, section 2.4). The word line is above 3.3 V for 1.3 to 1.4 ns (fast)
and 2.4 ns (sf) of each write; with one refresh of each row every 40 us that is a duty cycle of
3.4e-5 to 6.1e-5. A host that writes the same row in every access cycle raises it to about 0.12, so
the ratio of writes to refreshes sets the stress (doc/stress.rst).

Retention and read errors
-------------------------

Retention is the time a written 1 takes to fall to the level at which its read keeps 80 mV of
margin. The retention model (doc/model.rst) integrates the storage node's leakage by path over its
capacitance, both simulated at the corner by the model's own bench, and spreads leakage and trip
level by their mismatch. The read-error probability is that of at least one of the 256 bits
reading wrong after a refresh interval. At 85 C and the fast corner the model gives 27.6 ms against
31.6 ms from the transistors, whose column decides as if its latch had a systematic offset of about
20 mV towards a 1 (note on the latch balance after the short periphery lines); below about 60 C the cell's leakage falls under what a transient
resolves, and the curves are the model's alone.

.. figure:: model_temperature.png

   Retention against temperature at each corner, from the model (``make model-plots``, run of
   commit 261dd6d with the earlier word-line driver and column layout). The dashed line is 50 us.

.. figure:: model_refresh.png

   Probability that some bit of the array reads wrong against the refresh interval, from the
   model (``make model-plots``, run of commit 261dd6d). The dashed line is the 40 us refresh
   interval.

.. figure:: held_one_fast.png

   A stored 1 and its bitline at the sense instant against time after the write, fast corner and
   85 C, nominal devices, extracted column: ``make datasheet-plots`` (retention bench probes). The
   read of a 1 fails once RBL at SAE rises past VREF less the sense amplifier's offset; with VREF
   80 mV low that happens between 29.0 and 34.4 ms.

Layout
------

.. figure:: layout_column.png

   The drawn column, 5.00 by 125.82 um: sixteen cells, the predischarge, the sense amplifier with
   its matched input pair and latch, the write driver and the column's share of the VREF
   decoupling (``make layout``, layout/column.py).
