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

## Switched capacitance of the drawn periphery

With every column drawn, the power bench took 10.04 pJ a row and 4.15 uW at tt (run power_a1), and
the columns alone 3.47 pJ against 1.94 pJ for the schematic column. A row must take at most about
9.3 pJ to leave room for other stored data.

### Cause

The nets that switch in a refresh ran long on Metal2 at the minimum pitch, beside other switching
lines. Q rose from the NOR latch to the write driver on three slots (29.0 fF), with 6.9 fF into SAE,
whose line went down 28 um to the enable buffer's NMOS at the bottom of the lower band. ZERO lay
beside sae_b (5.7 fF). sae_b and both drain lines reached down to reset devices near the bottom of
the lower band (17.3, 16.1 and 16.0 fF). SAE, sae_b and the drain lines switch on every read, and
Q or ZERO on every read that changes the latch, as in the measured refresh.

### Fix

The lower NMOS band is reordered so that the NOR latch's NMOS devices sit at the bottom, next to
Q's pin, and the reset devices and the enable buffer's NMOS at its top, right below the enable
buffer's PMOS, now the lowest row of the NWell band. Q leaves Metal2 at its last contact at the
NOR latch and rises on Metal4 above the free part of ZERO's slot, beside no other line. The VSS
spine moves to the VDD and VSS slot to make room. WB reaches XGPW's gate on a Metal4 line from its
rail instead of a Metal2 line beside WEN. The run of Q beside drain_p and of ZERO beside drain_n
both shrink, and the script still sets them equal.

Extracted capacitances of gc_column (`signoff run signoff/gc_column.toml`), in fF:

| Net | Released | Now |
|---|---|---|
| Q | 29.02 | 13.39 |
| ZERO | 12.71 | 9.46 |
| SAE | 9.01 | 1.98 |
| WEN | 4.94 | 3.52 |
| WB | 5.55 | 3.20 |
| sae_b | 17.28 | 11.10 |
| drain_p | 16.09 | 11.06 |
| drain_n | 16.01 | 10.11 |
| out_p | 15.61 | 15.68 |
| out_n | 15.82 | 15.09 |
| out_p to out_n | 6.67 | 7.63 |
| Q to drain_p | 5.06 | 2.30 |
| ZERO to drain_n | 5.02 | 2.25 |
| all wiring | 205.7 | 181.1 |

out_p and out_n now reach down to the NOR latch's gates at the bottom of the band, so they run
side by side a few um further.

### Attempts

Each attempt was extracted by `signoff run signoff/gc_column.toml`, which passed, and all but the
second were run on the power bench at tt with the extracted column (`signoff sim signoff/hilgem.toml
power --corner tt`).

| Attempt | Change | Q / ZERO / sae_b (fF) | Refresh (pJ) | Power (uW) | Run |
|---|---|---|---|---|---|
| | released | 29.02 / 12.71 / 17.28 | 10.04 | 4.15 | power_a1 |
| 1 | lower band reordered, enable buffer's halves in neighbouring rows, Q's riser on Metal4 from 0.5 um above the latch stacks | 13.94 / 10.58 / 11.44 | 9.34 | 3.87 | power_v1 |
| 2 | 1, with sae_b and the latch stacks' slots swapped | 13.93 / 8.81 / 13.33 | not run | | |
| 3 | 1, with Q's riser from Q's last contact | 13.52 / 9.46 / 11.10 | 9.30 | 3.86 | power_v3 |
| 4 | 3, with WB's line to XGPW on Metal4 | 13.39 / 9.46 / 11.10 | 9.27 | 3.84 | power_v4 |

Attempt 2 was dropped without a power run. It took 1.8 fF from ZERO but put sae_b beside the VDD
line (6.5 fF), and sae_b switches on every read whatever the data.

### Figures

Every figure is from the extracted layout, attempt 4 against the released column, with nominal
devices (`--samples 0` for the margin deck). The released figures are those of run power_a1 and of
the fix above.

| Figure | Released | Now | Run |
|---|---|---|---|
| Refresh energy at tt (pJ a row) | 10.04 | 9.27 | power_v4 |
| Retention power at tt (uW) | 4.15 | 3.84 | power_v4 |
| Columns, timing generator (pJ) | 3.47, 3.13 | 2.90, 2.93 | power_v4 |
| Checkerboard held, latches changed | 32, 16 | 32, 16 | power_v4 |
| Margin of a 0 and a 1 at tt (mV) | 302.2, 291.3 | 322.6, 371.6 | margin_v4_tt |
| Margin of a 0 and a 1 at fast (mV) | 398.0, 313.3 | 375.4, 393.6 | margin_v4_fast |
| Margin of a 0 and a 1 at slow (mV) | 164.6, 269.6 | 190.5, 349.7 | margin_v4_slow |
| Sense window at slow, wrong decisions and margin (mV) | | 0, 190.4 | sense_window_v4_slow |
| Sense window at fs, wrong decisions and margin (mV) | | 0, 224.0 | sense_window_v4_fs |
| Read access and refresh cycle at slow (ns) | 5.52, 16.74 | 5.31, 16.60 | access_v4_slow |

The margin of a 0 at fast fell by 22.6 mV, so that it is now the smaller of the two there, but the
smaller margin at fast rose from 313.3 to 375.4 mV. Every other margin rose, that of a 1 by 80 mV at
each corner. The drain lines are 5 to 6 fF lighter, and Q and ZERO load them by less than half as
much as before.
