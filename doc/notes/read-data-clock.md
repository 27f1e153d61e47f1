# Host reads through the synthesised logic

Every host read through the synthesised control logic returned 0x0000 at every corner, although
the column latches held the right data (host bench at tt, logic as synthesised before the fix,
run host_old: 16 of 32 bits, the 16 zeros).

## Cause

The read-data register `q` was clocked by DONE AND `rd_access` AND NOT `wr_access`. DONE clears GO
through the logic's asynchronous clear of `go_access`, and the timing generator ANDs DONE with GO, so
DONE is high only for that loop: 0.54 ns at tt in run host_old.
Yosys mapped the gated clock to an sg13g2_nor3_1 after an inverted DONE, which drove the sixteen
flop clocks with no buffer and did not reach their switching level within the pulse. The same
expression had been mapped to an sg13g2_and3_1 before the write-back change, and the reads were
right then.

No bench saw it. The logic bench and the function bench run the RTL, whose flops load on any edge.
The flow's constraints declared DONE as a 20 ns clock, so no pulse-width check saw the strobe. The
power bench, the only transistor run of the synthesised logic, makes no host read.

## Fix

`q` is clocked by the fall of CLK and loads `qc` at the fall at which `finished_seen` takes the
read's DONE fall, the same fall that clears `busy` and raises READY. The column's NOR latch holds
`qc` from the sense until the next one, which no cycle starts before the following rise. A sleep
refresh with CLK stopped leaves the sixteen flops without a clock. DONE now clocks only the
`finished` flop, and the constraints give it its shortest high time (0.3 ns, against 0.33 ns at
fast in the host bench), so the flow's pulse-width check covers that flop. The change was reviewed before it was built (design review,
read-data register).

The host bench (benches/host.sp, row host_reads) runs the macro netlist with the synthesised logic
and a kit buffer on every pin at every corner, writes 0x5555 and 0xAAAA to rows 0 and 1 and reads
both back.
