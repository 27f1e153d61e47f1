# Refresh data through the control logic

A sleep refresh of a checkerboard row that follows the refresh of its neighbour took 9.82 pJ, and
retention power came to 4.07 uW against 4 uW at tt (power bench, `signoff sim` at tt, schematic with
extracted column 0, run w2). With the write-back kept inside each column it takes 9.57 pJ and
3.97 uW (run w4).

## Cause

A refresh wrote back the sensed bit through the control logic. Each column's latch drove its QC
line, the logic's write-data multiplexer passed QC to DC outside host writes, and a kit buffer drove
the DC line back to the column's write driver. Every column whose bit differed from the row
refreshed before it switched all of these once in the refresh. With a checkerboard that is every
column.

The power bench had measured the first sleep refresh after power-up, whose latches held their
power-up state, so only some of them changed. It also set the stored levels before the supply
ramp, which lifted every storage node by about 0.1 V, so its zeros sat at +0.1 V and read with
RBL 11 mV above VREF at the sense instant. The bench now measures the refresh of row 2 right after
that of row 1, with the levels that a write leaves at tt (1.10 V and -0.12 V).

| Power bench at tt | Refresh (pJ) | Retention power (uW) | Latches that change |
|---|---|---|---|
| first refresh, zeros at +0.1 V (run w0) | 9.58 | 3.98 | 8 |
| second refresh, zeros at +0.1 V (run w1) | 9.68 | 4.02 | 16 |
| second refresh, written levels (run w2) | 9.82 | 4.07 | 16 |

## Fix

Each column writes back its own latch. The write driver's data gate takes D, or, while the new
write-back select WB is high, the column's latched bit (Q). The control logic holds WB low only in
host reads and writes, and holds DC low outside host writes, so WB, DC, the multiplexer and the DC
buffers stay still while asleep. The change was reviewed before it was built (design review,
write-back change).

Refresh energy by block at tt, checkerboard row after its neighbour, schematic with extracted
column 0 (pJ):

| Block | Run w2, through the logic | Run w4, in the column |
|---|---|---|
| logic | 0.94 | 0.78 |
| buffers into the core | 0.24 | 0.15 |
| timing generator with replicas | 3.33 | 3.32 |
| word-line drivers | 2.82 | 2.82 |
| read word-line drivers | 0.56 | 0.56 |
| columns | 1.94 | 1.94 |
| row refresh | 9.82 | 9.57 |
| idle (uW) | 0.14 | 0.14 |
| retention power (uW) | 4.07 | 3.97 |

Other stored data, the deck of run w4 run again in plain ngspice with the storage nodes of rows 1
and 2 changed (the other rows checkerboard), at the written levels:

| Row 1, then row 2 (refreshed) | Refresh (pJ) | Retention power (uW) |
|---|---|---|
| checkerboard (run w4) | 9.57 | 3.97 |
| all 1, then all 0 | 9.60 | 3.98 |
| all 0, then all 1 | 9.51 | 3.94 |
| all 0 (every row) | 9.30 | 3.86 |
| all 1 (every row) | 9.27 | 3.85 |

A stored 0 costs read current from its read word line, which flows until three delay cells after
SAE, and a stored 1 costs the write bitline's charge in its write-back, so an all-0 row and an
all-1 row cost about the same. A latch going from 1 to 0 costs about 15 fJ more than one that keeps
its data. The refresh of an all-0 row after an all-1 row is the costliest case measured.

A prototype that also held the column's Q output low outside host reads gave the same energy to
within 0.01 pJ in the schematic, so it was not built.

## Open

The fifteen schematic columns carry estimated bitline wires but none of the periphery's lines, Q
among them, which now runs the height of the periphery to the write driver (29 fF extracted). In run
w4's deck with columns 0 and 1 on supplies of their own and column 1 given column 0's data, the
extracted column 0 drew 69 fC more than column 1 in the measured refresh and 57 fC more in the
refresh before it, mostly just after SAE (the latch, Q and the sense amplifier's lines) and at the
reset. Fifteen columns as drawn would add about 1.0 to 1.2 pJ a row, 0.4 to 0.5 uW. This stands in
signoff/pending.
