# Refresh cycle with the extracted column

The access testbench in the macro's models configuration, at slow, gave a refresh cycle (GO to
DONE) of 21.3 ns against the 18 ns of the macro's own row, with read access at 6.44 ns. The first
landing's sign-off run gave 16.6 ns on the schematic column. Before the gain cell had a layout of
its own, this run did not finish at all: ngspice stopped at 445.9 ns, inside the refresh, with
'timestep too small' at node xrig.xbrd.net1.

## Cause

Not confirmed. The extracted column puts about 33 fF of wiring on each sense-amplifier latch node
(out_p, out_n), where the schematic has none, which slows the latch decision that the
predischarge and the write-back wait for. A cycle above 19.65 ns also meets the late-DONE hazard of
the first landing's review (R18).

## Fix

Not made yet. A pitch-matched periphery keeps the latch nodes within the column's width, which
removes most of that wiring; the cycle must be measured again on it.
