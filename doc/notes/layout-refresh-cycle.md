# Refresh cycle with the extracted column

The access testbench in the macro's models configuration, at slow, gave a refresh cycle (GO to
DONE) of 21.3 ns against the 18 ns of the macro's own row, with read access at 6.44 ns. The first
landing's sign-off run gave 16.6 ns on the schematic column. Before the gain cell had a layout of
its own, this run did not finish at all: ngspice stopped at 445.9 ns, inside the refresh, with
'timestep too small' at node xrig.xbrd.net1.

## Cause

The cycle split by block at slow (access testbench, extracted column, GO at 0) showed where it went:
SAE at 4.1 ns, the release of the bitline after its three delay cells at 5.8 ns, the word line up at
9.7 ns and down below 0.5 V at 14.5 ns, and DONE at 20.6 ns. The last 6 ns were the replica word
line's detector: with cascodes on both sides and a 0.5 um wide pmos whose overdrive is VDD less the
word line, its output rose 4.6 ns after the replica word line had fallen below 0.5 V. The cascoded
word-line driver also took 1.7 ns to pull a row down.

## Fix

The detector's pmos and its cascode are 2 um wide, and the driver's pull-down pair is twice as wide
(40 um thick-oxide nmos over a 12 um core switch). The refresh cycle at slow is then 16.9 ns, with
the word line 2.9 ns below 0.5 V before WBL is released (signoff sim signoff/hilgem.toml access
--corner slow, extracted column).
