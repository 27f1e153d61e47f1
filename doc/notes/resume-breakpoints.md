# Search benches that stop and resume

The margin search stops the transient after each read, alters the schedule and resumes. Two
versions of it lost their stops.

| Change | Result |
|---|---|
| grid of breakpoints as a PWL repeating with the slot (r=0 with td) | the third stop was never reached, the transient ran to its end and every later read was void |
| grid built once for all slots and not altered again at the stops | the same |
| grid altered at every stop, as the scheduler does (slots of 50 ns, go 20 ns in) | every stop reached |

## Cause

Not found in full. ngspice drops breakpoints that follow others closely after a resume, and the
distance grows with the maximum step (see the note on the retention bench's resume). Rewriting the
grid source at each stop sets its corners again.

## Fix

The margin and sense-window benches keep the scheduler's grid rewrite at every stop. The cost of
each stop is held down by saving only the nodes that the reads use: with every node saved, the
control block's vector work took twice as long as the simulation.
