# Latch nodes pulled by neighbouring lines

The first pitch-matched periphery passed DRC and LVS, but the access testbench at slow found no
fall or rise of Q. Both reads resolved with out_n high, so a stored 1 read as a 0.

## Cause

Every periphery net runs on its own Metal2 line at the minimum pitch of 0.41 um, and the lines of
the sense amplifier are 15 to 25 um long. Extraction gave 6 to 9 fF between neighbouring lines, and
the neighbours were not the same for the two halves: out_n lay beside drain_p (6.7 fF), out_p beside
Q, and drain_n beside sae_b (8.7 fF). When SAE rose, the falling sae_b and the rising drain line of
the conducting leg pushed out_n up on every read, an offset larger than the 300 mV that a stored 1
gives the input pair.

## Fix

The slots were reordered so that each latch node lies between its own leg's drain line and the
other latch node (drain_p, out_p, out_n, drain_n), with Q and ZERO outside the two drain lines and
sae_b beyond ZERO. The coupling is then nearly equal for both halves (out_p to drain_p 6.4 fF,
out_n to drain_n 6.8 fF, sae_b to drain_n 1.2 fF), and both reads of the access testbench at slow
resolve correctly.
