# Column benches' step control

The margin search was changed so that every read is a transient of its own, started from the
storage nodes held at their levels at the end of the hold (benches/read.ctl, held.ctl,
storage_hold.spice). A stop and resume had lost the breakpoints of the read that followed, and one
sf sample aborted. A fresh transient needs no breakpoint grid if its maximum step is short, so the
first cut of the new search held the step to 0.2 ns with ngspice's default trtol of 7.

## Fault

At the fast corner that cut gave margins about 100 mV off. The replica bitline's inverter and the
sense-enable latch switch in about 30 ps there. At trtol 7 the step control let 0.1 to 0.2 ns steps
through those edges, so SAE came 0.12 ns early against the bitline, which rises at about 0.6 V/ns
at that corner. The bitline of the 0 at the sense instant read 524 mV instead of 627 mV. The old
search had not shown this. Its grid set a breakpoint every 0.2 ns, and ngspice cuts the step to a
tenth of the spacing after each one.

One mismatch sample of the margin deck (seed 1, extracted column), by step limit and tolerance.
The reference is the last row of each corner.

| Corner | Setting | RBL of the 0 at SAE | Margin of the 0 | Margin of the 1 | CPU |
|---|---|---|---|---|---|
| fast | old search, breakpoint grid, trtol 7 | 621 mV | 421 mV | 375 mV | |
| fast | 0.2 ns, trtol 7 | 524 mV | 242 to 325 mV (4 samples) | | 45 s |
| fast | 0.1 ns, trtol 7 | 598 mV | 398 mV | 375 mV | |
| fast | 0.5 ns, trtol 7, chgtol 1e-16 | 499 mV | 299 mV | 404 mV | 83 s |
| fast | 0.5 ns, trtol 5 | 609 mV | 409 mV | 399 mV | 81 s |
| fast | 0.5 ns, trtol 3 | 627 mV | 427 mV | 354 mV | 73 s |
| fast | 0.5 ns, trtol 2 | 614 mV | 414 mV | 354 mV | 79 s |
| fast | 1 ns, trtol 3 | 594 mV | 414 mV | 354 mV | 101 s |
| fast | 0.5 ns, trtol 1 | 625 mV | 425 mV | 354 mV | 79 s |
| fast | 1 ns, trtol 1 | 625 mV | 425 mV | 354 mV | 81 s |
| fast | 0.025 ns, trtol 7 | 631 mV | 431 mV | 354 mV | 92 s |
| fast | 0.05 ns, trtol 1, reltol 1e-3 | 627 mV | 427 mV | 354 mV | 111 s |
| slow | old search, breakpoint grid, trtol 7 | 634 mV | 174 mV | 289 mV | |
| slow | 0.5 ns, trtol 3 | 626 mV | 166 mV | 310 mV | 79 s |
| slow | 0.5 ns, trtol 2 | 626 mV | 166 mV | 290 mV | 77 s |
| slow | 0.5 ns, trtol 1 | 626 mV | 166 mV | 290 mV | 82 s |
| slow | 0.2 ns, trtol 1 | 630 mV | 170 mV | 290 mV | 92 s |
| slow | 0.05 ns, trtol 1, reltol 1e-3 | 636 mV | 176 mV | 290 mV | 140 s |

The CPU times are user seconds of one run with several others on the machine, so they compare
only roughly. A run at reltol 3e-4 and 0.05 ns found no operating point.

## Fix

The margin, sense-window and retention decks run at trtol 1 with steps of at most 0.5 ns through
every write and read. Their figures are within a bracket step (20 mV) of the 0.05 ns reference at
both corners, and on the safe side of it. The margin of a 0 at slow, the row's worst, reads 10 mV
below the reference. The function bench kept trtol 7 with its 0.2 ns step (0.1 ns since, note on
runs aborted with 'timestep too small'), because its figure is the count of correct bits. A maximum
step of 0.5 ns there read 476 of 512 bits at tt. At trtol 3 with 0.5 ns it read 512 bits at slow in
13763 time points (against 18134 at tt with the 0.2 ns step), but the fast corner aborted with 'timestep too small' at 1.21 us (signoff sim, outside
CI), so that setting was not taken.

## Aborts at abstol 1e-15

With that fix, slow sample 6 aborted with 'timestep too small' 3.5 ns into its first read, naming
VREF. The step had been 0.5 ns and was cut 14 times to 6e-22 s without converging. The same read
finished with a 0.2 ns limit, with trtol 2 and with trap, and aborted again with the sparse
solver. The decks hold abstol at 1e-15 for the femtoamperes of the hold, and at that tolerance the
current test cannot pass once the step is short, because the devices' charge currents carry more
rounding than that. The reads and writes now run at the default abstol and gmin (1e-12) and the
holds at the deck's own, set with `option` before each transient. A gmin of 1e-12 on the read
bitline's junctions draws about 10 pA against microamperes of read current. That sample then read a
margin of 163 mV for its 0, against 169 to 178 mV from the settings that had also finished, which is
within a bracket step.

## Aborts with a 0.5 ns step

In the clean-clone run of b1c42d1, tt sample 13 aborted 1.5 ns after the go of its third read
(VREF 0.64 V), again naming VREF, with abstol at 1e-12. Its last steps were 0.5 ns long, and the
step that reached the replica's switching found no solution at any length. The same read finished
with 0.2 ns and with 0.3 ns steps. The column benches now hold their writes and reads to 0.2 ns,
and a write or read transient that still stops short is run again once with a quarter of the step
(benches/checked_tran.ctl). Each deck prints the count as transient_reruns. With a 0.5 ns limit
that sample's read was rerun this way and finished.

## Aborts with a 0.2 ns step

In the clean-clone run of b581f24, retention sample 12 at fast aborted 2.25 ns into a read, naming
the GO buffer's inner node. Its last steps were 0.14 and 0.2 ns long while the replica bitline rose
0.3 V a step, and the step that reached the replica's inverter found no solution. The quarter-step
rerun finished, but the sign-off takes no figure from a run whose log holds the stop, so the row
had no value. The same run in plain ngspice finished without a stop with 0.15 ns and with 0.1 ns
steps, and with reltol 1e-3. The margin, sense-window and retention decks now hold their writes and
reads to 0.1 ns. At fast, four margin samples gave the same margins within 0.3 mV and took 5 %
more CPU time (346 against 328 s, `signoff sim`).
