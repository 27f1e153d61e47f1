# Word-line level shifter too slow with core-level cascodes

The first version of the redesigned wwl_driver put a thick-oxide pmos cascode with its gate on VDD
under each pmos of the cross-coupled pair, and drove the output pmos from the pair's upper node.
At the slow corner the word line rose 6.8 ns and fell 3.6 ns after EN, and with the output pmos
gate on the latch the shifter did not return to idle at all.

## Cause

A pmos cascode whose gate sits on VDD stops its upper node one threshold above VDD, so every pmos
driven from that node has VWW less VDD less a threshold across its gate, about 1.1 V at the slow
corner (3.0 V, 1.08 V, 0 C). Loading the upper node with the wide output pmos gate, or with the
pull-up of a separate output-gate leg, made the latch flip on a few microamperes. With the output
gate's pull-up sharing a leg with the latch, the fight between them held the latch in place.

## Fix

The cascode on the side that is pulled down during a write has its gate on select_n instead of VDD.
That node then falls to one threshold above VSS, but only while the row is selected, so the other
pmos of the pair switches hard and nothing sees VWW in idle. The output pmos gate (gate_up) has a leg
of its own with the same select_n-gated cascode, and a wide pull-up whose gate is the idle-low node
of the latch. The edges after EN at the slow corner are now 2.0 ns (rise) and 1.6 ns (fall), and
2.9 ns and 1.1 ns at sf. The price is a transient |VGS| of up to 3.5 V on the select_n-gated
cascodes at the start of each write, for about 0.2 ns, before their source has fallen.
