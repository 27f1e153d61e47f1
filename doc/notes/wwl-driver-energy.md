# Refresh energy of the cascoded word-line driver

With the cascoded word-line driver the refresh took 15.6 pJ a row at tt, and retention power came
to 6.39 uW against 4 uW (power bench at tt, extracted column 0). The first driver's refresh took
9.1 pJ. After the first two changes below it took 10.9 pJ and 4.49 uW. With the third and the
logic's cuts (note on the refresh energy of a sleep refresh) it takes 9.58 pJ and 3.98 uW.

## Cause

One driver with a row's load (16 write-device gates and 8 fF of wire), one 5 ns pulse at tt, draws
5.67 pJ from VWW against 1.32 pJ for the first driver (a bench of one driver, outside CI). By the
charge through each pull-up device from VWW:

| Device | Charge (pC) | What it is |
|---|---|---|
| XGR, gate_up pull-up | 0.87 | the gate_up leg pulls down against XGR until the latch has flipped and hold_top has risen |
| XOP, output pull-up | 0.52 | the word line's charge and the fight with XDC at the fall, while gate_up is still low |
| XMP1, XMP2 | 0.32 | the latch |
| XPU, XPB, XKP | 0.03 | the power-up devices |

hold_top takes about 4 ns to rise at the start of a write, because XMP2 is kept weak so that the
hold side can pull it down again at the fall. XGR, whose gate is hold_top, stays on all that time.
At the fall hold_top only reaches VDD plus a threshold, so XGR raises gate_up slowly, and gate_up
stalls for about 1.5 ns near VDD plus a threshold while XGF charges gate_mid. XOP conducts into the
falling word line throughout.

The replica word line carried a second driver of the same kind in every cycle, so the two drivers
accounted for about 9 pJ of the 15.6.

## Fix

The row driver's XGR is 2 um in place of 8 um, and the output pull-up (XOP, XOC) is halved to 3 and
6 um. The replica word line in the timing generator is a quarter of a row (4 write-device gates and
2 fF) behind its own block, wwl_replica. That block keeps the row driver's select gate and level
shifter, so their delay is the same, and scales the gate_up leg and the output stage by a quarter.
The replica detector's gates stay on the replica word line, so it falls a little later than a row
at every corner, which is the safe side for the write bitline release.

One driver with a row's load, 5 ns pulse (bench of one driver, outside CI, schematic):

| Driver | Energy a pulse at tt (pJ) | Rise at slow (ns) | Fall at sf (ns) |
|---|---|---|---|
| cascoded, XGR 8 um, XOP 6 um | 5.74 | 3.73 | 0.99 |
| XGR 2 um | 4.19 | 1.94 | 1.14 |
| XGR 2 um, XOP 4 um | 3.56 | 2.23 | 0.91 |
| XGR 2 um, XOP 3 um (built) | 3.29 | 2.52 | 0.80 |
| XGC 8 um, XGF and XGN 3 um (built in the third change) | 3.01 | 3.00 | 0.80 |
| wwl_replica, quarter row and detector (built) | 1.84 | 2.66 | 0.94 |

Rise is EN to half of VWW and fall is EN to 0.5 V. Narrowing XGR alone moves the charge from the
rise to the fall, and the narrower XOP then limits the fight at the fall. Narrowing the gate_up leg
as well shortens the stall at the fall and saves another 0.28 pJ, but it was not run on the macro.

Refresh energy by block, power bench at tt (runs build/runs/p1 and the first landing of the
cascoded driver, extracted column 0):

| Block | Cascoded driver (pJ) | Built (pJ) |
|---|---|---|
| logic | 1.75 | 1.75 |
| buffers | 0.37 | 0.37 |
| timing generator with replicas | 6.6 | 3.45 |
| word-line drivers | 4.6 | 3.05 |
| read word-line drivers | 0.37 | 0.37 |
| columns | 1.89 | 1.89 |
| row refresh | 15.6 | 10.88 |
| idle (uW) | 0.15 | 0.14 |
| retention power (uW) | 6.39 | 4.49 |

## Third change

The gate_up leg is narrowed in both drivers: XGC 8 um, XGF and XGN 3 um in the row driver and 2,
0.75 and 0.75 um in wwl_replica. With XGR at 2 um, the 8 um XGC still pulls gate_up down at sf.
On the macro (power bench at tt, run p3, schematic with extracted column 0) the word-line drivers
fell from 3.05 to 2.81 pJ and the timing generator with its replicas from 3.45 to 3.30 pJ, about
0.4 pJ together, slightly more than the bench of one driver gave. The slower rise lengthens the
refresh cycle at slow from 16.64 to 16.74 ns (access bench, run a3), and the write release at fast
stays at 1.11 ns.

## Open

What is left in each driver is the latch (about 0.3 pC from VWW),
the fall, where XOP stays on until the latch has flipped back, and the word line's own charge, in
which the 40 um XDC's drain is a large part. A turn-off of the output pull-up ahead of the
pull-down needs a node that rises early at the fall, and in this shifter every node driven from VWW
rises only through a weak pmos once the latch has flipped.

The note on crossover in the word-line driver removes the gate_up leg and takes up the fall.
