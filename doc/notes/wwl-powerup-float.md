# Word lines follow VWW at power-up at the slow corner

With VWW ramped while VDD was still at 0 V, every word line of the power-up bench rose with VWW to
2.99 V at the slow corner, while at tt it stayed below 0.26 V.

## Cause

With VDD at 0 V both cascodes of the shifter's up side conduct (one has its gate on select_n, the
other on VDD), and nothing pulls up_top, up_mid or gate_up towards VWW. The power-up pmos on hold_top
(gate on VDD) was too weak to overcome the cross-coupled pmos, whose gate (up_top) had stayed low, so
the latch settled selected and the output pmos, whose cascode gate is also on VDD, pulled the word
line to VWW. At tt the leakages happened to favour the deselected state.

## Fix

A second long pmos (0.3 by 4 um) with its gate on VDD holds up_top at VWW while VDD is low. In idle
its source and drain are both at VWW, so it draws no current, and during a write it draws a few
microamperes. The worst word line of the power-up bench is now 0.23 to 0.30 V at every corner.

A keeper from the word line to VDD with its gate and well on hold_top was tried for a lower level
with VDD off (0.19 V against 0.40 V in the case below), and dropped. In idle the leakage of the three
wells on hold_top pulls that node below VDD, the keeper then conducts from VDD into the held-low word
line, and a driver drew 1.6 uA from VDD at tt. With VWW held up long before VDD ramps, the word line
at fast reaches 0.40 V during the VDD ramp, so VDD first is the stated supply order.
