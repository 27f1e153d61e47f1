# Refresh cycle with the extracted column

The access testbench in the macro's models configuration, at slow, gave a refresh cycle (GO to
DONE) of 21.3 ns against the 18 ns of the macro's own row, with read access at 6.44 ns. The first
landing's sign-off run gave 16.6 ns on the schematic column. Before the gain cell had a layout of
its own, this run did not finish at all: ngspice stopped at 445.9 ns, inside the refresh, with
'timestep too small' at node xrig.xbrd.net1.

## Cause

Not confirmed. The first drawn column put about 33 fF of wiring on each sense-amplifier latch node
(out_p, out_n), and that was the first suspect. The pitch-matched periphery cut the latch nodes to
about 16 fF each and read access at slow from 6.44 to 5.40 ns, yet the refresh cycle stayed at
21.1 ns, so the latch wiring is not what sets it. The cycle from GO to DONE runs through the timing
generator, the write word-line driver and its replica, which are schematic in this testbench. A
cycle above 19.65 ns also meets the late-DONE hazard of the first landing's review (R18).

## Fix

Not made. The cycle must be split by block on the extracted column (predischarge release, read,
write pulse, replica word-line fall, DONE) to find the part that grew past the schematic's figure.
