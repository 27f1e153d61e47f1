# Trip point of a 0 far below its bitline

In the margin search the trip point of a stored 0 came out well below the read bitline's level at
the sense instant, while a 1's lay only 20 to 40 mV below its own.

| Corner (nominal devices) | RBL of the 0 at SAE | Trip point of the 0 | Margin of the 0 |
|---|---|---|---|
| tt | 870 mV | 570 mV | 270 mV |
| fs (two samples) | 769 and 790 mV | 489 and 490 mV | 189 and 190 mV |
| slow | 872 mV | 452 mV | 152 mV |

## Cause

The predischarge returns at a fixed delay after SAE (design review, R11). With VREF close below
RBL the latch is still undecided when PRE pulls RBL to VSS, and it resolves as a 1. The sense-window
bench shows it directly: at slow and at fs one of its four reads, with RBL 40 mV from VREF, decides
wrong.

## Fix

None in the column benches, which keep the timing generator as it is. The margin figures above are
the timing generator's, and will move once the predischarge waits for the latches.
