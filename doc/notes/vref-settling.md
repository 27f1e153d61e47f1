# Margin search with the sense too soon after a VREF step

With the read slot shortened to 30 ns and go raised 3 ns after the slot start, the trip point of a
stored 0 came out 90 mV above its bitline and that of a 1 100 mV below (tt), and the search ran off
to VREF of several volts.

## Cause

VREF reaches one column through 16 kohm onto its 190 fF share of the decoupling, a time constant of
3 ns. The scheduler steps VREF at the slot start, so the sense amplifier saw VREF only two thirds of
the way to its new level.

## Fix

go rises 20 ns into the slot, more than six time constants after the step.
