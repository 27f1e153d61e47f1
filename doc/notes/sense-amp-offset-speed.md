# Sense amplifier offset and decision time

The drain-switched StrongARM (see the note on kickback) misses two of its targets: a 3-sigma offset well under 20 mV, and a decision plus SR latch within about 0.7 ns at the slow corner for a 50 mV input. Both are still open.

## Cause

The input pair's sources sit on VDD and its gates near 0.3 V, so its overdrive is VDD - VREF - Vt, about 0.45 V at the typical corner and 0.6 V at the fast corner. Four devices stack between VDD and VSS in each half (input, drain switch, latch pmos, latch nmos), and the input device leaves saturation before the latch nmos turns on. The gain ahead of regeneration is therefore only about 1.5 to 2.5, and the latch pairs, the drain switches and the reset devices add offset of the same size as the input pair. Split by device group over 20 mismatch samples at the typical corner, with the sizes now in the netlist (the run also carried two minimum-size devices on the inputs, since removed):

| Group | Offset sigma (mV) |
|---|---|
| input pair, 2 by 0.5 um | 3.7 |
| drain switches | 2.7 |
| latch pmos | 3.8 |
| latch nmos | 3.4 |
| enable buffer, resets, NOR latch | 2.2 |

Longer and wider latch devices lower their share but load out_p and out_n. A long input pair (1 by 0.5 um) gave 3.4 mV over 10 samples with 1.6 ns at slow, and a short one (4 by 0.26 um) 0.83 ns with 13 mV. A tail-switched latch (8.1 mV) and an always-on current-limiting tail ahead of the input pair (7.5 mV) gave no better offset over 30 samples at equal speed, and both raised the kickback.

## Status

The netlist keeps the point between these: 6.2 mV sigma over 30 samples at the typical corner (3 sigma 19 mV) and 5.0 mV at fs, with a decision in 1.17 ns at the slow corner and 0.67 ns at the typical corner. The read access budget of the architecture counts 0.7 ns for this step. At 1.2 ns it still closes against the specification's 8 ns, with 0.5 ns less margin. A dynamic preamplifier in front of the latch is the next step if the margin bench shows that 19 mV is too much.
