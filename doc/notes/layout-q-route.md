# Q's route to the write driver and the latch's balance

The write-back in the column feeds Q, the NOR latch's stored bit, to the write driver's data gate
at the top of the periphery. The first route kept Q on its slot beside drain_p up past the latch and
again beside the top of drain_p. With it the clean-clone run of e4daef6 met every row, but the read
margin of a stored 1 fell at every corner but slow: with nominal devices from 311.9 to 251.3 mV at
tt and from 334.1 to 253.2 mV at fast (margin deck, `signoff sim` with no mismatch samples), and the
worst of 30 samples from 232.2 to 171.2 mV at tt and from 254.6 to 173.0 mV at fast.

## Cause

Q coupled 6.80 fF into drain_p, where ZERO coupled 4.91 fF into drain_n (extraction of gc_column).
The margin search starts each read with the latch holding a 0, so Q stays low through the decision
and loads drain_p alone, which slows the side that must win for a stored 1. The earlier layout had
4.50 fF against 4.91 fF. With the extracted netlist of the first route edited, at tt:

| Q to drain_p | ZERO to drain_n | Margin of the 1 |
|---|---|---|
| 6.80 fF | 5.82 fF | 251.3 mV |
| 6.80 fF | 6.50 fF | 271.3 mV |
| 6.80 fF | 6.80 fF | 291.3 mV |
| 5.00 fF | 5.82 fF | 331.3 mV |
| 0 | 5.82 fF | 771.3 mV |

The margin of the 0 stayed at 302 mV in every case.

## Fix

Above the NOR latch Q now moves to the slot of the latch stacks, away from both drain lines, and
ZERO's line runs on past its last contact until it lies beside drain_n as far as Q lies beside
drain_p (layout/column.py computes the length). Extraction gives 5.06 fF against 5.02 fF. The
nominal margins are then 302.2 and 291.3 mV at tt, 398.0 and 313.3 mV at fast, and 164.6 and
269.6 mV at slow (0 and 1), and the sense-window bench decides every read at slow and fs.

The margin of the 0 at fast is 30 mV below the earlier layout's, because RBL is 1.5 fF heavier in
the taller periphery while the replica bitline is not.
