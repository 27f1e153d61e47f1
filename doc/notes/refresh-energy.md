# Refresh energy of a sleep refresh

A sleep refresh took 10.9 pJ a row at tt and retention power came to 4.49 uW against 4 uW, after
the cuts in the word-line driver and the quarter-row replica (note on the refresh energy of the
cascoded word-line driver). The cuts below brought it to 9.58 pJ and 3.98 uW in the first refresh after
power-up.

## Cause

Besides the word-line drivers, three parts of the control logic switched in every sleep refresh
without doing any work:

- The 16 read-data flops (`q`) were clocked at both edges of DONE in a refresh as well as in a
  read, although they load only in a read.
- Each of the ten falling-edge REFCLK flops had an inverter of its own, put in by `dfflibmap`
  because the kit has no falling-edge flop with reset. All ten switched at both REFCLK edges.
- The write-data mux chose `qc` only while RD and WR were both high and `write_data` at every other
  time, so every DC line whose sensed bit differed from the last host write swung twice in each
  refresh, through the logic's mux and the DC buffer behind it.

## Fix

| Change | Where |
|---|---|
| `q` is clocked by DONE AND `rd_access` AND NOT `wr_access`, so it never sees a clock in a refresh | rtl/hilgem_ctrl.sv |
| DC is `write_data` only in a host write (WR and not RD) and follows `qc` at every other time | rtl/hilgem_ctrl.sv |
| `opt_merge -share_all` after `dfflibmap` leaves one inverter for all falling-edge flops of a clock | synth/hilgem_ctrl.ys |

`rd_access` and `wr_access` change only at a start or once `busy` has cleared, and DONE is low at
both, so the gated clock cannot glitch. The flop's own enable (RD and not WR) is kept, so its
contents are the same as before at every DONE edge. In a write the DC lines move from `qc` to
`write_data` at the same CLK edge that loads `write_data`, so the write drivers see their data at
the same time as before.

In the word-line drivers the gate_up leg is narrowed as well: XGC 8 um, XGF and XGN 3 um in the row
driver, and a quarter of that in wwl_replica.

## Results

Refresh energy by block, power bench at tt, schematic with extracted column 0:

| Block | Before, run p1 (pJ) | Driver leg and `q` clock, run p3 (pJ) | Also DC, run p4 (pJ) |
|---|---|---|---|
| logic | 1.75 | 1.52 | 0.99 |
| buffers | 0.37 | 0.35 | 0.23 |
| timing generator with replicas | 3.45 | 3.30 | 3.31 |
| word-line drivers | 3.05 | 2.81 | 2.81 |
| read word-line drivers | 0.37 | 0.37 | 0.37 |
| columns | 1.89 | 1.89 | 1.86 |
| row refresh | 10.88 | 10.25 | 9.58 |
| idle (uW) | 0.14 | 0.144 | 0.144 |
| retention power (uW) | 4.49 | 4.24 | 3.98 |

Run p3 also had the one REFCLK inverter. The refreshed row holds its checkerboard in both runs
(30 of 30 storage nodes).

The other rows with the narrowed gate_up leg (runs a3, s3, u3, f3tt and f3slow, schematic with
extracted column 0) are given below.

| Row | Result | Corner |
|---|---|---|
| refresh cycle | 16.74 ns (16.64 ns before) | slow |
| read access | 5.36 ns | slow |
| sense timing | 3.71 ns | slow |
| write release | 1.11 ns | fast |
| read word-line droop | 27.3 mV | fast |
| thick-oxide VGS and VGD, static | 2.53 V | sf |
| thin-oxide gate | 1.50 V | fast |
| word-line overshoot | 3.5 mV | fast |
| word line at power-up | 0.240 V | sf |
| checkerboard and inverse (runs f3tt, f3slow) | 512 of 512 bits | tt, slow |

With the logic changes the logic bench gives 0 failures and 0 unknown outputs in 947211 checks,
and `make flow` gives 0 routing violations and a worst slack of 0.281 ns at slow and 0.104 ns at
fast.

## Open

With DC following the latches, a refresh moved every DC line whose bit differed from the row
refreshed before, and a checkerboard row after its neighbour's took 9.82 pJ and 4.07 uW. The
column's own write-back replaced that path (note on refresh data through the control logic). The
next cuts in size are the replica word line at an eighth of a row (about 0.2 pJ), the columns'
sense-amplifier enable buffers and the delay cells of the timing generator.
