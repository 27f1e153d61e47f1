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

The predischarge and the read word line are now held for three delay cells after SAE. With that
timing generator the trip points moved towards the bitline (signoff sim, margin and sense_window,
extracted column):

| Run | RBL of the 0 at SAE | Trip point of the 0 | Trip point of the 1 (RBL about -10 mV) |
|---|---|---|---|
| tt, two mismatch samples | 658 and 607 mV | 578 and 607 mV | about -12 mV |
| slow, nominal | 557 mV | 457 mV | 50 mV |
| fs, nominal | 535 mV | 510 mV | -11 mV |

What remains below the bitline at slow is the latch's own kickback on the floating bitline during
its slow decision (note on sense amplifier kickback). With the release taken from SAE itself (the
planted fault predischarge_early) the 0's trip point at slow falls to 337 mV and its margin to 37 mV.
