# Column benches lost their operating point

The first margin and access decks stopped with "Transient op failed, timestep too small" before the
first time point, although every schedule source should have started at 0 V.

## Cause

The control block builds each source's PWL list with `vector(n)`, which holds 0, 1, 2 and so on, not
zeros. Entries that the loop did not overwrite kept their index, so the start source jumped to tens
of volts between slots.

## Fix

Every list is made as `vector(n)*0` before the loop fills it.
