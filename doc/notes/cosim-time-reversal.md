# Icarus time reversal in the function bench

With trtol raised to 7 (the value that the column benches use) the function bench at tt stopped
with "XSPICE time is behind vtime" and "time reversal in Icarus Shim VPI" at 0.30 us and 0.84 us,
and the run gave no figure. The same deck finished at slow and fs.

## Cause

d_cosim has no way back in time. When the logic produces an output more than its output delay
(then 20 ps) after the co-simulation time, d_cosim cuts the analog step back to the output. If that
shortened step then fails to converge, ngspice cuts it again to a time before the one Icarus has
already reached.

## Fix

The output delay is 300 ps, above the bench's 0.25 ns step limit, so an output always falls within
the delay of the step that produced it and d_cosim never cuts a step back. The logic's outputs now
lag by about a gate path. The function bench finished at tt, slow and fs with it.
