# Runs aborted with 'timestep too small'

In the first sign-off run ngspice aborted 58 of 197 transistor runs with "Timestep too small": the
function bench at slow (0.81 us) and fs (3.07 us), 42 of 150 margin samples, 12 of 30 retention
samples, the fs retention run at 85 C and the access bench at fs. Every run that finished met its
limit.

## Cause

Not found yet. The aborts fall at two places. Most come during the supply ramp, at 14 to 15 ns with
VDD near 0.27 V, naming VREF or a bench input buffer's inner node. The others come during the reads
after the 40 us hold, or during the function bench's reads after a refresh. What was tried, each on
runs that had aborted:

| Change | Ramp aborts | Read aborts |
|---|---|---|
| reltol 5e-4 instead of 1e-3 (column benches) | fewer, not gone | not gone |
| a 1 Tohm shunt on every node (function, slow) | | same time point |
| reltol 5e-4 in the function bench (slow) | | earlier, at 0.57 us |
| sparse solver instead of KLU | not gone | one of three mended |
| default abstol and gmin, with KLU | not gone | two of two mended |
| abstol and gmin 1e-16 (one retention sample) | passed with KLU, aborted with sparse | |
| start at full supply, default abstol and gmin, KLU (two margin samples) | one passed, the other's operating point failed | |

## Fix

The solution goes to NaN when the step control, after a quiet stretch, takes one long step into a
switching event. Every bench now keeps its step short through each active cycle:

| Bench | How |
|---|---|
| function | starts at full supply from an operating point with the column latches set (benches/latch_ic_function.spice), maximum step 0.1 ns |
| column benches (access, margin, sense window, stress) | start at full supply, breakpoints every 0.2 ns for 8 ns from each go rise and every 0.5 ns after it (benches/slots.ctl) |
| power | breakpoints through the supply ramp and through the refresh |

A breakpoint grid made of a pulse source with a 1 fs pulse width stopped the function bench at slow
at 0.75 ns, because two breakpoints 1 fs apart stall the step control; with a width of zero the
pulse set no breakpoints at all. A maximum step of 0.25 ns costs about a third of what a 0.25 ns
breakpoint grid costs, and 0.5 ns was no cheaper (17.5 CPU-minutes at slow against 17.2).

With the function bench's sequence changed so that every row is written 0 and then 1 in place of
the checkerboard (make function-solid, outside CI), the run at tt read back 512 of 512 bits and
finished (signoff sim at tt, build/runs/function_solid_tt, schematic with the extracted column 0).
That data had stopped the first landing's bench at 0.57 us.

With the two-cycle control logic and the quarter-row replica word line, the function bench at slow
stopped again with 'timestep too small' at 253.5 ns, 3 ns after the GO rise of a write, with steps
of 0.1 to 0.2 ns before it (node xcore.xtg.rdgo_n named). A maximum step of 0.2 ns, and
separately reltol 2e-3 at 0.25 ns, each finished the run with 512 of 512 bits (1295 and 1317
CPU-s, runs outside CI from the same deck); the bench then used 0.2 ns.

With the write-back column and the Q line routed above the latch, the sign-off run of bab8f61
stopped the function bench at fast at 2.4918 us, 1.3 ns after the GO rise of a read, with
'timestep too small' and no node named. The saved nodes show the replica bitline crossing the
inverter threshold and SAE rising from 0.64 to 0.96 V in the last step, 0.14 ns long, while
column 0's latch nodes left 0 V and its RBL was kicked to -79 mV; the next step was cut to 2.5e-22 s
without converging. The same deck in plain ngspice (outside CI, OpenMP threads, so the times compare
only with each other) read 512 of 512 bits with a 0.1 ns limit (42 CPU-minutes), with 0.15 ns
(35) and with reltol 1e-3 at 0.2 ns (43), against 32 CPU-minutes for the run that stopped. The
bench now holds its step to 0.1 ns, as the column benches do.
