# Timestep too small during the supply ramp

The column benches and the power bench stopped with "Timestep too small" at 12 to 18 ns, while VDD
ramped through about 0.3 to 0.5 V, naming the VREF node or a kit buffer. Starting from an operating
point at full supply instead moved the failure to the first read.

## Cause

Not found. The failure follows the step size: it appears with reltol at ngspice's default of 1e-3 and
with a looser trtol, and never at 5e-4 or below, so it is a convergence failure on a large step near
the sense amplifier's input devices, not a circuit fault.

## Fix

The column and power decks set reltol to 5e-4. The function bench runs at 1e-3 and has not shown it.
