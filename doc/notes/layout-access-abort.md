# Access bench abort with a reordered periphery

With the unpaired periphery devices placed ahead of the matched pairs, the access testbench finished
at slow under the column's own configuration (6.10 ns), but under the macro's models configuration
ngspice stopped at 368.9 ns with 'timestep too small' at node vref, during the second read.

## Cause

Not found. The two runs simulate the same extracted column, and the bench as it stands has no
breakpoint grid through its active windows (see the toolchain notes on aborted runs), so a small
change in the extracted loads can move a long step onto the sense instant.

## Fix

The earlier order (matched pairs first) was restored. It finishes at slow under both configurations.
The reordering is worth trying again once the access bench carries its breakpoint grid.
