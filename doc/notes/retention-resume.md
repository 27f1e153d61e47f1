# Retention bench loses its reads after a resume

The retention bench holds a written 1 for milliseconds between reads, so it stops the transient
after each cycle, rewrites the schedule and resumes. It gives no figure yet. At the fast corner
(two samples and the nominal run at tt and 85 C through `signoff sim ... retention --corner fast`)
every run stops with "no sense enable in the read at ..." after one to four reads, between 0.16 and
10 ms. With every node saved, the runs had not reached a crossing after five minutes.

## Cause

After a resume, ngspice drops a breakpoint that lies close behind another one, and the distance
over which it drops them grows with the maximum step. Small decks with one PWL source showed it:
PWL corners 1 ns apart were all kept at a 100 ns maximum step, partly lost at 1 us and all lost at
1 ms, and a `stop when time = ...` set 19 ns after a PWL corner was taken at a 10 us step and lost
at 100 us. The bench holds at a 10 us maximum step, so the breakpoints of a read slot after a long
hold can be lost and the read's go pulse is stepped over.

The message "Too many iterations without convergence", which ngspice prints at each stop, is not
the failure: the run carries on after it.

## Fix

Not made yet. A stop taken on a node value (a pulse on a marker source connected to nothing, which
is tested at every accepted point and needs no breakpoint) and `.option minbreak` to keep PWL
corners as breakpoints were tried on small decks, but the bench with them has not finished a run.
The holds end at 20 ms, so that a run that finds no crossing stops after a bounded number of
steps, and retention at typical and 27 C (seconds) stays out of reach of this bench.
