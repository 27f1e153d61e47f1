# Refresh row order not covered after reset

A version of the sequencer that advanced the row count on every REFCLK falling edge, instead of only after a tick, passed the logic testbench.

## Cause

REFCLK first rose after reset in that testbench, so every falling edge followed a tick and both versions behaved alike. Released with REFCLK high, the faulty version skips row 0 at the first falling edge, and the refresh interval check alone still passed, because row 0 then waits only a little under 40 us from reset.

## Fix

The testbench releases reset while REFCLK is high, and the stand-in core checks that refresh n takes row n mod 16.
