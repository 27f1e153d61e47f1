# Storage node lost at the start of a hold transient

A first hold transient of one cell, started with `uic` and `.ic` on the storage node at 1.05 V, read
0.09 V after 100 us, which suggested a leakage of 130 pA.

## Cause

cap_cmim is a 55 mohm resistor in series with the capacitor. With `uic` the node between them
started at 0 V, so the storage node shared its charge with the discharged capacitor at once.

## Fix

The benches write the cell through its write device, or set `.ic` without `uic` so that the
operating point charges the inner node too. The cell bench holds the node with a source, and gives
0.13 pA at the typical corner and 85 C.
