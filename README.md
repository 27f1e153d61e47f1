# HILGEM

HILGEM is a 16 by 16 two-transistor gain-cell eDRAM macro on IHP SG13G2, used as scratch storage
beside a neural-network accelerator. Each bit is charge on a storage node (SN) read through the gate
of a second transistor. Retention power is the main figure, so the cell spends write-rail swing and
storage capacitance to keep leakage low, and the periphery draws no static current.

## Design

The cell differs from the usual 2T gain cell, which uses core devices, a logic-level write word line
and no added capacitor, in four ways:

| Change | Device | Reason |
|---|---|---|
| Thick-oxide write device | MW, sg13_hv_nmos, W 0.3 um, L 1.0 um | the process specification gives it 300 times less off current per um than sg13_lv_nmos; 0.43 pA from a held 1 at the fast corner and 85 C (cell bench), and no gate current |
| Boosted write word line | WWL swings VSS to VWW (3.0 to 3.6 V) | passes a full VDD level through the thick-oxide device |
| Thick-oxide PMOS read device | MR, sg13_hv_pmos, W 1.0 um, L 0.5 um | no gate current from SN, and a 0.65 V threshold that lets a 1 droop before MR conducts |
| MIM storage | CS, cap_cmim 2.6 by 2.6 um, 10.5 fF | holds SN against word-line and read coupling, above the cell |

```
 CLK CE WE A[3:0] D[15:0]  REFCLK SLEEP RST_N        Q[15:0] READY
        |                        |                     ^
   +----v------------------------v------------+        |
   | control logic (rtl/, SystemVerilog)      |--------+
   | access, refresh sequencer, row decoder   |
   +--+-----------+-------------+-------------+
      | GO RD WR  | ROW[15:0]   | DC[15:0] WB   QC[15:0], DONE
   +--v-------+ +-v-----------+ |    +----------------------+
   | timing   | | 16 WWL and  | +--> | 16 columns (gc_column)|
   | gen.     | | 16 RWL      +----> | 16 cells, RBL, WBL,   |
   | replica  | | drivers     |      | predischarge, sense   |
   | RBL, WWL | +-------------+      | amplifier, write      |
   +----+-----+                      | driver, VREF decap    |
        | PRE RWL_EN SAE WWL_EN WEN  +-----------^----------+
        +----------------------------------------+      VREF
```

Every operation is one self-timed cycle. The control logic raises GO with the row select and data,
and the timing generator (spice/timing_gen.spice) releases the bitline predischarge and raises the
selected read word line. A replica read device on a copy of the read bitline (RBL) load, driven by a
replica read word line with a row's load, fires the sense amplifiers, whose NOR latches hold the
stored bit. The predischarge and the read word line are held for three delay cells after the far end
of SAE, so that no latch is pulled while it resolves a small input. For a write or a refresh the
write drivers then drive the write bitlines (WBL), the word line pulses, and WEN is held until a
replica word line (a quarter of a row behind a driver scaled with it, spice/wwl_replica.spice) has
fallen below the write device's threshold. DONE clears GO. In a host write each write driver takes
its bit of DC. At every other time the write-back select WB is high, so a refresh writes back the bit
that the column's own latch has sensed, and WB and DC stay still while the macro sleeps.

The control logic (rtl/) registers each access, serialises accesses and refreshes so that only one
of them holds the core, and hands the core between the CLK and REFCLK domains through a SLEEP
handshake (doc/logic_change.rst). The retention model (model/, doc/model.rst) gives every bit's
retention and the array's read-error probability from block simulations at each corner.

A stored 0 turns MR on and raises RBL above VREF (0.3 V); a stored 1 leaves RBL low. The 1 is the
level that decays, towards WBL at VSS, and sets retention.

The write word-line driver (spice/wwl_driver.spice) is a cascoded level shifter with a cascoded
output stage whose pull-down gate swings only to VDD, so no thick-oxide device holds more than 3.3 V
across its gate in idle, and long pmos devices gated by VDD hold every word line low while VDD is
off. The one exception is the write device's gate during a write of 0 (doc/stress.rst).

The drawn column (layout/column.py) is 5.00 um wide and 125.82 um tall, so sixteen columns abut into
the array. The cell pitch is 5.00 by 3.28 um, 16.4 um2 a bit, set by the MIM and its TopMetal1
strap (doc/layout.rst).

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | access clock, 50 MHz |
| REFCLK | in | refresh clock, 400 kHz, one row at each rising edge |
| SLEEP | in | retention mode |
| RST_N | in | asynchronous reset, active low |
| CE, WE | in | access enable and write enable, sampled at the CLK rise |
| A[3:0], D[15:0] | in | row address and write data |
| Q[15:0] | out | read data of the last read, valid at the next CLK rise with READY high |
| READY | out | an access sampled at a CLK rise is performed only if READY is high at that rise |
| VREF | in | sense reference, 0.3 V through the bench's source impedance |
| VDD, VWW, VSS | supply | 1.08 to 1.32 V core, 3.0 to 3.6 V write rail, ground |

The host presents an access at a CLK rise and presents it again until READY is high there. While
awake READY is low at the rise after each access or refresh (two rises when DONE falls after the
next rise) and at the rise that an awake refresh takes, so back-to-back accesses take two CLK
cycles.

To sleep, the host raises SLEEP and keeps CLK running for at least 5.2 us (two REFCLK periods and
ten CLK cycles). READY is low from the third rise after SLEEP rises. The host may then stop CLK,
and SLEEP may change while CLK is stopped. To wake, it runs CLK and lowers SLEEP, in either order, and waits
for READY, which comes 5.1 to 7.6 us later. From the third CLK rise that finds SLEEP low, counted
from the last rise that found it high and across CLK stops, the macro is waking, and CLK must keep
running until SLEEP has been raised again and 5.2 us have passed. After a SLEEP pulse shorter than
a REFCLK period READY comes back, can fall again for up to two REFCLK periods, and is steady from
7.6 us after SLEEP falls.

RST_N is asynchronous and the macro is awake after it. A release with SLEEP high counts as a SLEEP
rise. With CLK stopped through a reset the one or two REFCLK ticks before the mode is asleep are
lost, and a reset restarts the row count, so the contents must be written again after a reset.

Every row is refreshed within 16 REFCLK periods plus 140 ns, 40.14 us at 400 kHz, which is 0.35 %
longer than the specification's 40 us refresh interval. The read-margin and retention rows are
measured 40 us after a write and beyond. The logic and its testbench are described in the section
Control logic of the design documents.

VDD is ramped before VWW, or with it: with VWW held up long before VDD the word-line drivers let a
row rise to 0.40 V at the fast corner (doc/stress.rst).

## Results

The figures come from the sign-off run on a clean clone (`.ci/run`, commit e1b2120, 8 cores),
except where a row names another run. In the power bench all sixteen columns are the extracted
layout. Elsewhere column 0 of the core, the column in every column benchmark and every gain cell
are the extracted layout, the other fifteen columns are schematic with the extracted column's wire
loads on their column-level lines, and the row and timing periphery is schematic with estimated
wire loads. Rows marked model come from the retention model (doc/model.rst). The drawn column's own
configuration ended SIGNOFF PASS and the macro's SIGNOFF OPEN: every run finished and every row was
met except the model's agreement at tt and 27 C, which is on signoff/pending. The unequal loads of
the drawn column's two latch halves stand there too (doc/notes on the latch balance after the short
periphery lines). Each
column read is a transient of its own from the storage nodes held at their levels, with its steps
under truncation-error control (doc/notes on the column benches' step control); no transient had to
be run again.

| Row | Limit | Result | Corners | Status |
|---|---|---|---|---|
| Checkerboard and inverse, typical, control logic as RTL | 512 bits | 512 | tt | met |
| Checkerboard and inverse, every corner, control logic as RTL | 512 bits | 512 at every corner | all five | met |
| Read access, RWL rise to valid Q, extracted column | at most 8 ns | 5.34 ns | slow | met |
| Retention, worst of 30 samples | at least 50 us | 15.8 ms (53.1 ms at best) | fast | met |
| Read margin 40 us after a write, worst of 30 | at least 80 mV | 177.0 mV at slow, 223.1 (fs), 239.2 (sf), 291.0 (tt), 293.2 (fast) | all five | met |
| Retention plus refresh power, every column drawn and extracted | at most 4 uW | 3.79 uW (9.12 pJ a row, 0.14 uW idle) with the checkerboard stored, for a sleep refresh that follows the refresh of the neighbouring row, so that every column latch changes state; 3.72 to 3.86 uW for rows 2 to 5 with the checkerboard and with alternate rows of zeros and ones (runs pw_ext and pw_solid, plain ngspice on the same deck) | tt | met |
| Model against transistor retention | within 20 % | -12.6 % at fast (model 27.6 ms, transistors 31.6 ms); at tt and 27 C the transistors give no figure (doc/notes on retention at 27 C) | tt, fast | open at tt |
| Retention, typical at 85 C (stretch) | at least 1 ms | 89.3 ms | tt | met, gates nothing |
| Logic testbench failures, checks, unknown outputs | 0, at least 1000, 0 | 0, 986084, 0 | Icarus | met |
| OpenROAD flow of the logic, routing violations and worst slack (setup, hold, clock pulse width) | 0, at least 0 ns | 0, 0.082 ns at slow, 0.106 ns at fast | slow and fast Liberty | met |

The project's own rows:

| Row | Limit | Result | Status |
|---|---|---|---|
| Held-1 leakage of the cell | at most 10 pA | 433 fA at fast; at tt, slow and sf below the solver's resolution | met |
| WBL release after WWL below 0.5 V | above 0 ns | 1.24 to 3.01 ns | met |
| RWL_EN to SAE through the replica | at most 5 ns | 1.10 to 3.74 ns | met |
| Refresh cycle, GO to DONE | at most 18 ns | 8.02 to 16.69 ns | met |
| RWL droop with 16 read currents | at most 100 mV | 12.3 to 27.3 mV | met |
| Reads 40 mV either side of each trip point | no wrong decision | 0 at slow and fs | met |
| Read margin of nominal devices, sense-window search | at least 80 mV | 176.8 mV at slow, 230.7 mV at fs | met |
| Largest static thick-oxide VGS and VGD | at most 3.3 V | 2.40 V (fast), 2.52 V (sf) | met |
| Largest thin-oxide VGS, VGD or VDS beside thick-oxide devices | at most 1.65 V | 1.48 V (fast), 1.26 V (sf) | met |
| Word line above VWW | at most 20 mV | 11.0 mV (fast) | met |
| Word lines at power-up, VWW first and VDD first | at most 0.3 V | 0.14 to 0.23 V | met |
| VREF movement, 16 amplifiers firing | at most 15 mV | 5.8 to 13.3 mV | met |
| Bits read wrong in the VREF bench | 0 | 0 at every corner | met |
| Bitline at SAE, macro against the column rig | at most 10 % | 1.7 to 2.0 % | met |
| Array read-error probability 40 us after a write (model) | at most 1e-9 | 9.2e-115 at fast | met |
| Refreshed row's storage nodes on the checkerboard's side, before and after the measured refresh | at least 32 | 32 | met |
| Column latches that change state in the measured refresh | at least 16 | 16 | met |
| Host writes and reads of 0x5555 and 0xAAAA through the synthesised logic, kit buffer on every pin | 32 bits | 32 at every corner (DONE high 0.33 to 1.06 ns) | met |

Planted faults, each a patch applied to a copy: the predischarge returned with SAE (fails the
sense-margin row), a substrate tie left without its implant in the drawn column (fails the own latch-up rule check), the
CLK domain's SLEEP synchroniser cut to one flop (fails the logic testbench) and the write device
drawn as a thin-oxide device (fails the model's read-error row).

The function bench writes a checkerboard, during which the REFCLK rise lets one awake refresh
write back row 0, reads all rows, then writes and reads the inverse. It runs the control logic as
RTL in Icarus through d_cosim, with its host in the same process. Each access takes two CLK cycles
and the transient stops on the host's last check, 2.70 us at tt. The host bench runs the macro
netlist with the synthesised logic on transistors and a kit buffer on every pin: it writes 0x5555
to row 0 and 0xAAAA to row 1, reads both back and checks Q at the third CLK rise after each read.
Crossings away from the sign-off corners are in doc/crossings.rst.

The whole of `.ci/run` took 71.0 minutes on 8 cores and 451 CPU-minutes (450 for the macro's
configuration, 1.1 for the column's) against 200 CPU-minutes, so it fits in 120 minutes only on
more than two cores (doc/notes on the CI budget). Per bench, from scripts/bench_times.py on that
run (seconds; each run has one thread, so the sum of its runs is a bench's CPU time, and its wall
time is the span from its first run's start to its last run's end):

| Bench | Runs | Longest run | CPU | Wall |
|---|---|---|---|---|
| margin | 150 | 135 | 11965 | 2188 |
| function | 5 | 2135 | 10469 | 2135 |
| retention | 31 | 134 | 3302 | 3316 |
| host | 5 | 678 | 3267 | 751 |
| vref | 5 | 128 | 612 | 366 |
| power | 1 | 589 | 589 | 589 |
| model | 2 | 163 | 309 | 163 |
| sense_window | 2 | 118 | 226 | 118 |
| access | 5 | 54 | 208 | 3453 |
| flow | 1 | 136 | 136 | 136 |
| stress | 2 | 30 | 56 | 40 |
| powerup | 5 | 10 | 45 | 30 |
| logic | 1 | 9 | 9 | 9 |
| cell | 5 | 0 | 2 | 2 |

The runs shared eight cores, so a run that overlapped others took longer than alone. The function
bench holds its step to 0.1 ns (doc/notes on runs aborted with 'timestep too small'), which made
it the second costliest bench, and the host bench, which runs the synthesised logic on
transistors at the same step, the fourth. The planted faults took a further 183 s.

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file; gc_column, gc_column_est, hilgem_core and hilgem are typed out by scripts/gen_netlists.py |
| layout/ | the column's klayout.db script, its rules file and make targets |
| rtl/ | control logic |
| flow/ | OpenROAD flow of the control logic: configuration, constraints, timing script and the reader of its reports |
| synth/ | Yosys mapping of the logic to the kit's standard cells |
| benches/ | ngspice decks, the function bench's host and its d_cosim wiring |
| model/ | retention model, its command bench and block decks, sweeps and plots |
| crossings/ | the block benches away from the sign-off corners (make crossings, outside CI) |
| scripts/ | netlist generator, trip-point, retention and stress measurements, the own rule check, datasheet plots |
| tests/ | unit tests of the measurements and the model, the logic testbench, planted faults |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, cell sizing, layout, stress, control logic, model, flow, crossings, notes on design failures |

## Use

The project needs `signoff`, the sign-off tool installed on this machine, with ngspice, Icarus
Verilog, Yosys, KLayout, Magic, netgen, OpenROAD and OpenROAD-flow-scripts (in `$FLOW_HOME`). Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN`
means that everything that failed is on signoff/pending.

    make sim     # checkerboard and inverse on the whole macro, typical corner
    make test    # unit tests, then signoff run on each configuration in signoff/

Outside CI:

    make flow              # stock OpenROAD flow on the control logic, and its three figures
    make crossings         # block benches at the crossing corners (doc/crossings.rst)
    make model-plots       # model sweeps at every corner and the datasheet's model plots
    make datasheet-plots   # access waveform and held 1 from the benches

CI runs `.ci/run`, which installs what is missing and runs `make test`.
