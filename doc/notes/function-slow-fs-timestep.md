# Function bench stops at the slow and fs corners

In the first sign-off run the function bench read 512 of 512 bits at tt, sf and fast, but stopped
at slow with "Timestep too small" at 0.81 us, naming the timing generator's node rdgo_n, and at fs
at 3.07 us with the cause unrecorded. Both times fall in the reads that follow a refresh.

## Cause

Not found yet. At slow the stop came at the same time point (0.81 us) with a 1 Tohm shunt on every
node (rshunt = 1e12), so it is no floating node, and at 0.57 us with reltol 5e-4 instead of 1e-3, so
it is no loose tolerance. The slow and fs corners share VDD = 1.08 V and VWW = 3.0 V. The suspicion
is an event loop between DONE, the d_cosim logic that clears GO and the timing generator's reset,
which ngspice cannot settle at one time point; that has not been checked.

## Fix

None yet. The function row stays on the pending list for slow and fs, with 512 bits at the other
three corners. The next step is a waveform dump around the stop, from a run that ends shortly after
it (about 15 minutes of CPU time at slow).
