# Retention power of the array as drawn

The power bench simulated a macro whose fifteen schematic columns carried estimated bitline wires
but none of their periphery's wires. With every column as the drawn, extracted column the sleep
refresh of a checkerboard row after its neighbour's took 11.35 pJ, and retention power came to
4.68 uW against 4 uW at tt (power bench, `signoff sim` at tt, run power_drawn). The bench now
simulates every column as drawn (row retention_power).

## Cause

The drawn column's periphery carries wire and junction capacitance that switches in every refresh:
Q's riser to the write driver (29 fF extracted), ZERO (13 fF), the sense amplifier's inner nodes
and its enable buffer's output (16 to 17 fF each), and its taps of SAE, WEN and PRE. Against the
schematic column the columns drew 3.48 pJ instead of 1.94 pJ and the timing generator 3.57 pJ
instead of 3.32 pJ. The schematic column gc_column_est now carries the extracted wire loads of its
column-level nets, Q, D, ZERO, SAE, WB, WEN and PRE. The inner nodes of the sense amplifier and the
write driver cannot be reached from that level.

## Attempts

| Attempt | Change | Refresh (pJ) | Retention power (uW) | Run |
|---|---|---|---|---|
| | released, every column drawn | 11.35 | 4.68 | power_drawn |
| 1 | word-line driver without the gate_up leg (note on crossover in the word-line driver) | 10.04 | 4.15 | power_a1 |

Refresh energy by block, every column drawn, tt (pJ):

| Block | Released | Attempt 1 |
|---|---|---|
| logic | 0.78 | 0.83 |
| buffers | 0.14 | 0.14 |
| timing generator with replicas | 3.57 | 3.13 |
| word-line drivers | 2.82 | 1.90 |
| read word-line drivers | 0.56 | 0.56 |
| columns | 3.48 | 3.47 |
| from VWW, included above | 4.02 | 2.63 |
| idle (uW) | 0.142 | 0.135 |

The logic rose by 0.05 pJ between the two runs because the read-data register moved to CLK (note
on host reads through the synthesised logic), which changed the synthesised netlist.
