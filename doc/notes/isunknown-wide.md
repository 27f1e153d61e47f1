# False unknown outputs in the logic testbench

The logic testbench counted thousands of unknown outputs in a run in which every output was known, starting 40 us into the simulation.

## Cause

Icarus 13 returned 1 from $isunknown on the 52-bit concatenation of the outputs while each part alone returned 0.

## Fix

The check uses the reduction `^{...} === 1'bx`, which is unknown exactly when a bit is x or z.
