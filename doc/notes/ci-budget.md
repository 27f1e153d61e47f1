# CI budget

CI must finish within 120 minutes on two cores, 200 CPU-minutes for the whole of `.ci/run`. The
sign-off run of the macro does not fit, and with the figures converged in their time step it fits
less well than before. Almost all of its time goes to transient runs of transistor circuits, one
thread each, whose cost is set by the number of PSP device evaluations.

## Attempts

1. Function bench from a defined state at full supply with one REFCLK tick, and the margin search
   by hunting and halving in place of a fixed ladder (previous landing): 445 to 353 CPU-minutes.
2. Margin and retention at reltol 3e-3, which moved the bitline at the sense instant by 2.5 mV and
   left the fast corner's retention bracket unchanged: a margin sample from 73 to 61 CPU-s and a
   retention sample from 150 to 105 CPU-s. A coarser breakpoint grid (0.25 and 1 ns) saved only 8 %
   and a 40 mV search resolution 12 %, and neither was kept.
3. Retention probes that start near the fast corner's retention and leave the 0 unread while
   halving: 9 to 5 probes a sample.
4. Reads as transients of their own from a held state, with a step limit in place of the breakpoint
   grid and no VREF settling before each read: a margin sample from about 67 to 45 s at 0.2 ns and
   trtol 7. Those figures were up to 170 mV off at the fast corner (note on the column benches'
   step control). Under truncation-error control (trtol 1, 0.2 ns) slow sample 1 took 66 CPU-s alone
   (by hand from the run folder of 31cd260): 2 s to read the deck and find the first operating
   point, 13 s for the two writes (624 time points), 1.6 s for the hold and 12 reads of 4.1 s each,
   0.8 s of which is the read's own operating point.

## Where the time goes

The clean-clone run of e1b2120 took 451 CPU-minutes, 71.0 minutes on 8 cores: margin 199 (150
samples at 80 s), function 174 (five corners at a 0.1 ns step on shared cores, 36 at the longest),
retention 55 (31 runs at 106 s), the host bench 54 (five corners of the synthesised logic on
transistors at a 0.1 ns step, 11 at the longest), the VREF bench 10, power, model, sense window,
access, flow, stress and power-up 26 together, the planted faults about 3 and the column's
configuration 1.1. The locked rows fix the sample counts and corners, and the host bench holds the
read path through the synthesised logic at every corner.

## Why it does not fit

The locked rows fix 150 margin samples, 30 retention samples and the function bench at five
corners. A margin sample needs two writes, a 40 us hold and a trip search on each side with a
20 mV bracket, at least three reads a side, and a read with fewer time points through the
replica's edges either gave figures off by tens of millivolts or aborted (note on the column
benches' step control). At 66 to 87 CPU-s a sample (alone and on shared
cores), the margin row alone takes 165 to 218 CPU-minutes, near or above the whole budget, and the function bench another 100.
Neither a search started near each trip point (two reads a sample saved, about 12 %) nor a
lighter rig (which R13 rules out, since the rig must carry the array's loads) closes that.
