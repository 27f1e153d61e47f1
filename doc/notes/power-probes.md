# Current probes slow the power bench

The power bench first split its refresh energy by block with `.probe i(instance, pin)` on the
supply pins of all 102 blocks of the flat macro. The first 150 ns, the supply ramp, took over
29 CPU-minutes against 101 s without the probes (tt).

## Cause

Not found. Each probe adds a zero-volt source in series with a pin; the run with 102 of them was
about twenty times slower per time point.

## Fix

Each group of blocks (logic, buffers into the core, timing generator, word-line drivers, read
word-line drivers, columns) is connected to supply nets of its own in the flat macro that
scripts/gen_netlists.py types out for the power bench, and the bench drives each group from its own
source.
