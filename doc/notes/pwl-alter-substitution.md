# Schedule sources silently unchanged

In the first column benches only the start pulses arrived; row select, read, write and data stayed
at 0 V, and ngspice printed no error.

## Cause

The loop altered `@v$signal[pwl]`. ngspice reads `$signal[pwl]` as an element of a list variable,
finds none, and the alter does nothing.

## Fix

The name is written `@v{$signal}[pwl]`. The measured data (q toggling with the stored value) is the
check that the schedule arrived.
