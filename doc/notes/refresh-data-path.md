# Refresh data through the control logic

A sleep refresh of a checkerboard row that follows the refresh of its neighbour took 9.82 pJ, and
retention power came to 4.07 uW against 4 uW at tt (power bench, `signoff sim` at tt, schematic with
extracted column 0, run p2).

## Cause

A refresh wrote back the sensed bit through the control logic. Each column's latch drove its QC
line, the logic's write-data multiplexer passed QC to DC outside host writes, and a kit buffer drove
the DC line back to the column's write driver. Every column whose bit differed from the row
refreshed before it switched all of these once in the refresh. With a checkerboard that is every
column.

The power bench had measured the first sleep refresh after power-up, whose latches held their
power-up state, so only some of them changed. It also set the stored levels before the supply
ramp, which lifted every storage node by about 0.1 V, so its zeros sat at +0.1 V and read with
RBL 11 mV above VREF at the sense instant. A refresh that follows row 1's, with the levels that a
write leaves (1.10 V and -0.12 V), shows the fault.

| Power bench at tt | Refresh (pJ) | Retention power (uW) | Latches that change |
|---|---|---|---|
| first refresh, zeros at +0.1 V (run p0) | 9.58 | 3.98 | 8 |
| second refresh, zeros at +0.1 V (run p1) | 9.68 | 4.02 | 16 |
| second refresh, written levels (run p2) | 9.82 | 4.07 | 16 |
