# Level of a stored 0 in the column benches

The first margin bench read a 0 at 0.10 to 0.17 V below VSS, where the word line's fall had left
it, while the power bench saw zeros at +0.07 V. The 0's read margin is steep in its level, so the
bench must read it at the highest level that a 0 reaches in use.

## Cause

The +0.07 V zeros were set by `.ic` before the supply ramp, which lifted them through the read
device's gate-to-well capacitance. In use every 0 is written after power-up, so it starts below VSS
and only leakage raises it before the next refresh. Junction and channel leakage pull a negative
storage node up towards VSS, and a write bitline at VDD (writes of 1 to other rows of the column)
adds the write device's off current.

One gc_cell, hand runs in plain ngspice, storage node started at -0.15 V, word lines at VSS, 40 us:

| Corner | Write bitline at VSS | Write bitline at VDD throughout | From VSS, bitline at VDD |
|---|---|---|---|
| fast, 85 C | -92 mV | -86 mV | +1.6 mV |
| fs, 85 C | -108 mV | -103 mV | +0.8 mV |

## Fix

The margin, retention and sense-window benches write the 0 through its write device, then write a 1
to the next row on the same write bitline, then hold. The 0 is read at the level that this leaves
at each corner and sample. A write bitline held at VDD for the whole 40 us, which no access pattern
reaches because WEN is low for part of every cycle, would add at most 6 mV.
