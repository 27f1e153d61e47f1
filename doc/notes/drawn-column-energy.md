# Refresh energy of the drawn columns

With all sixteen columns of the power bench simulated as the extracted gc_column, a sleep refresh
of a checkerboard row after its neighbour's took 11.35 pJ, and retention power came to 4.68 uW
against 4 uW at tt (run power_drawn). With column 0 drawn and fifteen schematic columns it took
9.57 pJ and 3.97 uW. The row failed by 1.70 pJ a row at an idle power of 0.14 uW. Two changes, in
the word-line driver and in the column's layout, bring it to 9.12 pJ and 3.79 uW (Attempts).

## Cause

The periphery of the drawn column carries wire capacitance that the schematic column lacks, and
most of it sits on the sense amplifier's lines, which switch in every refresh. Each of them runs
across the bands of the periphery on a Metal2 slot at minimum pitch beside the next (note on latch
nodes pulled by neighbouring lines), and Q rises the height of the periphery to the write driver
(note on Q's route to the write driver).

Refresh energy by block at tt (pJ). The first two columns are the bench's deck run again in plain
ngspice with its column cells changed and every gain cell extracted.

| Block | 15 schematic columns as before | 15 schematic columns with periphery loads | all 16 drawn (run power_drawn) |
|---|---|---|---|
| logic | 0.78 | 0.79 | 0.78 |
| buffers into the core | 0.15 | 0.14 | 0.14 |
| timing generator with replicas | 3.32 | 3.65 | 3.57 |
| word-line drivers | 2.82 | 2.82 | 2.82 |
| read word-line drivers | 0.56 | 0.57 | 0.56 |
| columns | 1.94 | 2.37 | 3.48 |
| row refresh | 9.57 | 10.42 | 11.35 |
| idle (uW) | 0.14 | 0.14 | 0.14 |
| retention power (uW) | 3.97 | 4.31 | 4.68 |

The refreshed row holds its checkerboard (32 of 32 storage nodes) and all 16 latches change state
in every run. Column supply per column, taken with three columns on supplies of their own:

| Column | Stored 0 in row 2 (pJ) | Stored 1 in row 2 (pJ) |
|---|---|---|
| drawn | 0.173 | 0.262 |
| schematic with periphery loads | 0.107 | 0.188 |
| schematic as before | 0.088 | 0.146 |

Switched wire charge of the drawn column in the measured refresh, from the extracted capacitances
and the node voltages of a column of each data value (each coupling split between its two nets),
scaled to 16 columns at 1.2 V. Device capacitance is the kit model's at the two logic levels.

| Net | Wire (fF) | Devices (fF) | Wire energy (pJ a row) | Supply |
|---|---|---|---|---|
| Q | 29.0 | 1.8 | 0.47 | column |
| xsa_sae_b | 17.3 | 4.5 | 0.34 | column |
| xsa_drain_p | 16.1 | 3.7 | 0.25 | column |
| xsa_drain_n | 16.0 | 3.7 | 0.23 | column |
| zero | 12.7 | 1.6 | 0.22 | column |
| xsa_out_p | 15.6 | 6.0 | 0.19 | column |
| xsa_out_n | 15.8 | 6.0 | 0.18 | column |
| SAE, in the column | 9.0 | 1.1 | 0.17 | timing generator |
| rbl | 15.6 | 13.8 | 0.15 | read word line |
| wbl | 12.0 | 5.0 | 0.13 | column |
| WEN, in the column | 4.9 | 0.2 | 0.09 | timing generator |
| xsa_source_p, xsa_source_n | 6.1, 6.4 | 4.0, 4.0 | 0.12 | column |
| WB, in the column | 5.6 | 0.2 | 0.06 | buffers |

Of SAE's 9.0 fF, 6.9 fF is to Q. D carries 18.3 fF but stays low in a refresh. The cells' own
wires are 10.0 fF of rbl and 9.2 fF of wbl. The column supply draws 3.48 pJ against 3.15 pJ of
switched wire and device charge on its nets, the rest being current through the sense amplifier
and the latches while they switch.

## Schematic column

gc_column_est carries each column-level net's extracted wire capacitance as a load to VSS (the
present values are under Attempts). The nets inside sense_amp and write_driver cannot be loaded
from the column. On the released layout that left a schematic column 109 fF of wire short, 98 fF of
it in the sense amplifier, and 0.07 pJ lighter than the drawn one in a refresh:

| Block | Net and wire (fF) |
|---|---|
| sense_amp | sae_b 17.3, drain_p 16.1, drain_n 16.0, out_n 15.8, out_p 15.6, source_n 6.4, source_p 6.1, q_stack 2.3, qb_stack 2.1 |
| write_driver | data_n 4.9, stack 3.6, back 1.6, pull_up 1.0 |

The bitline loads stay at 10 fF each, although the extraction gives 5.6 fF of rbl and 2.9 fF of
wbl beyond the cells' own, so the schematic columns' reads remain the slower ones (note on the VREF
bench). A schematic column with these loads reads 612 mV on the bitline of a 0 at the sense instant
against 709 mV in the drawn column.

## Attempts

Each attempt adds to the one before.

| Attempt | Change | Refresh (pJ) | Retention power (uW) | Run |
|---|---|---|---|---|
| | released, every column drawn | 11.35 | 4.68 | power_drawn |
| 1 | word-line driver without the gate_up leg (note on crossover in the word-line driver) | 10.04 | 4.15 | power_a1 |
| | bench: no estimated row and rail wires beside the drawn columns | 9.89 | 4.09 | power_a1b |
| 2 | shorter periphery lines in the column, Q's riser and WB on Metal4 (note on Q's route to the write driver) | 9.12 | 3.79 | power_a2 |

Refresh energy by block, every column drawn, tt (pJ):

| Block | Released (power_drawn) | Attempt 1 (power_a1) | Attempt 2 (power_a2) |
|---|---|---|---|
| logic | 0.78 | 0.83 | 0.84 |
| buffers into the core | 0.14 | 0.14 | 0.14 |
| timing generator with replicas | 3.57 | 3.13 | 2.87 |
| word-line drivers | 2.82 | 1.90 | 1.83 |
| read word-line drivers | 0.56 | 0.56 | 0.54 |
| columns | 3.48 | 3.47 | 2.90 |
| from VWW, included above | 4.02 | 2.63 | 2.56 |
| idle (uW) | 0.142 | 0.135 | 0.135 |

The logic rose by 0.05 pJ because the read-data register moved to CLK (note on host reads through
the synthesised logic), which changed the synthesised netlist. The bench no longer adds the core's
estimated row wires (8 fF each) and column control rails (12 fF on PRE, SAE, WEN and WB) to a macro
whose columns are all drawn, since the extraction of each column carries its share of them. That
took 0.15 pJ off the same circuit. The column rig, which stands in for fifteen columns in the column
benches, carries their extracted taps of SAE, WEN, WB and PRE, and gc_column_est the column-level
wire loads of the column as now drawn (Q 13 fF, D 18 fF, ZERO 9 fF, SAE 2 fF, WB 3 fF, WEN 4 fF,
PRE 1 fF).

Other data, the deck of run power_a2 run again in plain ngspice for three more REFCLK periods
(runs pw_ext and pw_solid), each row refreshed after its neighbour:

| Stored data | Row 2 | Row 3 | Row 4 | Row 5 |
|---|---|---|---|---|
| checkerboard (uW) | 3.79 | 3.83 | 3.76 | 3.78 |
| even rows all 0, odd rows all 1 (uW) | 3.74 | 3.86 | 3.72 | 3.81 |

A row of ones after a row of zeros is the dearest, because every write bitline is charged.

A third cut, in the timing generator and the drivers' enable gates (the replica word line at an
eighth of a row, buf_2 on the RWL_EN, PRE and WEN lines, narrower enable pairs in the row drivers
and one AND gate in the write-pulse chain), took 0.40 pJ off attempt 1 (9.64 against 10.04 pJ, runs
power_base and power_c4 on the bench that still added the core's wire estimates). It shortens the
write pulse by 0.26 ns at slow, lengthens the refresh cycle there to 16.82 ns and raises the replica
word line at power-up to 0.267 V at sf. Margin, function and retention were not run on it, and it is
not built.
