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

None yet; the rows stay on the pending list with the figures of the runs that finished. The next
steps are the column benches at default abstol and gmin, which the 40 us margin does not need, and
a start from an operating point at full supply with the level shifters and latches given .nodeset
values, so that it no longer depends on gmin stepping.
