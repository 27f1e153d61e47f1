# Function bench too slow for CI

The first function bench ran 23 minutes of CPU time without finishing, and a 40 ns piece of it took
122 s for 418 time points, 86 ms for each Newton iteration of about 1,600 devices.

## Cause

The default sparse solver spent most of the time in factorisation on the macro's 3,000 nodes.

## Fix

The sign-off options select KLU, which ran the same piece in 20 s (9 s with reltol 1e-3). KLU breaks
.noise in this ngspice, and no bench uses .noise.
