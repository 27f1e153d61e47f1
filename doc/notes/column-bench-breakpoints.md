# Column benches aborted at the sense instant

With a supply ramp removed and breakpoints every 0.5 ns through each cycle, the margin bench at tt
stopped with "Timestep too small" 1.8 ns after go rose, in a read of the stored 1 with VREF at
-28 mV, naming node vref. The same read passed with breakpoints every 0.1 ns.

## Cause

The same failure as in the first landing (see the note on aborted runs): after the quiet stretch
before go, the step control reaches the sense instant with a step too long for the latch and the
replica firing together. VREF carries the 1/16 share of the MIM decoupling, whose kit model puts
55 mohm in series with 188 fF, so its inner node is far stiffer than any other.

## Fix

The column benches start at full supply, so the ramp and its breakpoints are gone, and the slot
scheduler (benches/slots.ctl) puts breakpoints every 0.2 ns for 8 ns from each go rise and every
0.5 ns for the rest of the cycle. With it, every run made since has finished: access at all five
corners, the sense window at slow and fs, and the margin search at fs (two samples) and slow, all
with nominal devices unless counted as samples. The margin bench has not yet been run on 30 samples
at every corner. A 0.1 ns grid costs about 250 time points a cycle more than no grid, a 0.2 ns grid
about half of that.
