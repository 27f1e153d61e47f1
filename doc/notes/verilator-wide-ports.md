# Verilator ports wider than 31 bits in d_cosim

The first cosimulation of the logic with a Verilator stand-in core read back 447 of 512 bits. Rows 12 to 15 came back with the wrong data.

## Cause

The stand-in took ROW, GO, RD, WR and DC as one 35-bit input. ngspice's Verilator shim sets an input bit with `1 << (msb - index)` on an int, so bits at position 31 and above are set wrongly (bit 31 sign-extends over the rest of the word), and the upper row lines were corrupted.

## Fix

Every Verilator port stays at 31 bits or less. The stand-in takes ROW as one 16-bit input and GO, RD, WR and DC as a 19-bit input. vlnggen orders the ports as listed in the generated inputs.h (here row, then control), and the instance line follows that order.
