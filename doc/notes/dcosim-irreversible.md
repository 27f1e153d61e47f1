# Two d_cosim instances crash ngspice

A deck with the Icarus logic instance and a Verilator stand-in core printed "Warning: Duplicate value 1 in cm_irreversible() for instance acore" and then died with a segmentation fault before the first time point.

## Cause

d_cosim calls cm_irreversible() with its irreversible parameter, which defaults to 1. The value places the instance in ngspice's call order for models that cannot step back in time, and ngspice does not survive two instances with the same place.

## Fix

Every further d_cosim instance in a deck is given its own value (irreversible=2 for the stand-in core). The logic's instance keeps the default.
