# Sense amplifier kickback on a floating RBL

The first sense amplifier was a StrongARM latch with the clock device in the tail of a 2 by 0.26 um PMOS input pair. With INP floating on 25 fF and INN on a 190 fF share of the VREF decoupling, the input pair raised INP by 100 to 145 mV before the decision at the typical corner. At RBL = VREF - 48 mV the latch decided the wrong way.

## Cause

While SAE is low the tail node floats down to about one threshold above the lower input, so the input devices are off. When the tail switches on they go into strong inversion, and as the drains rise they end in triode with the full channel charge under the gate. That charge is drawn from INP, and 25 fF cannot absorb it. Neither a weaker or longer tail nor dummy devices switched by the inverted enable brought it below 60 mV, because the dummies switch in tens of ps and the channel forms over the whole decision.

## Fix

The input pair now has its sources on VDD, and a PMOS switch driven by the inverted enable sits in each drain leg. While SAE is low the input devices stay inverted at zero drain current. When SAE rises they move only from triode towards saturation, so INP dips and recovers instead of taking the full channel charge. The dip is downward, away from VREF for a stored 1. The table gives the largest excursion of INP before the decision, with RBL 50 to 75 mV from VREF. The first cut was run at the typical corner only.

| Corner | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|
| tail-switched, first cut (mV) | 115 | | | | |
| drain-switched (mV) | 57 | 39 | 80 | 49 | 47 |

The drain-switched latch has less gain before regeneration, which costs offset and decision time (see the note on the sense amplifier's offset and speed).
