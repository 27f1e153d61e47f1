# Refresh energy of the cascoded word-line driver

With the cascoded word-line driver the refresh took 15.6 pJ a row at tt, and retention power came
to 6.39 uW against 4 uW (power bench at tt, extracted column 0). The first driver's refresh took
9.1 pJ.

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

The replica word line carries a second driver of the same kind in every cycle, so the two drivers
account for about 9 pJ of the 15.6.

## Fix

Not made yet. XGR at 2 um in place of 8 um cuts a pulse to 4.13 pJ and shortens the rise from
2.5 to 1.2 ns at tt, but moves the crowbar to the fall, where XOP stays on while XDC pulls the word
line down. The output stage needs its pull-up turned off before the pull-down turns on, and the
change must hold the power-up row (0.296 V against 0.3 V at fast with VWW first) and the stress
rows at fast and sf.
