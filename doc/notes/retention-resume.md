# Retention bench stopped at its first resume

The retention bench, with a maximum step of 20 ms for its long holds, stopped with "Too many
iterations without convergence" when the transient was resumed after the two writes, at 104 ns,
and gave no reads. abstol at 1e-18 and at 1e-15, gmin at 1e-17 and at 1e-15, and breakpoints
doubling in spacing from the stop all failed the same way at the fast corner.

## Cause

Not found. The failure follows the maximum step of the transient: 1 ms and 20 ms fail, 10 us and
1 us resume and read (fast corner, nominal devices, plain ngspice on the deck that signoff wrote).

## Fix

The bench runs with a maximum step of 10 us. A hold then costs one time point each 10 us, which
suits retention at the fast corner (milliseconds) and at typical and 85 C, but not retention of
seconds at typical and 27 C, which stays unmeasured.
