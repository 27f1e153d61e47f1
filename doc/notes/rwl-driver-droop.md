# RWL droop at the fast corner

The first rwl_driver had an 8 by 0.13 um output pmos. With 16 cells holding a 0 and every read bitline held at VSS, which gives the largest read current, RWL drooped 109 mV at the fast corner, against a limit of 100 mV. That run used write devices of 0.3 by 4 um, the heavier cell.

## Cause

The WWL fall couples a stored 0 below VSS, to about -0.5 V with the heavier write device and -0.17 V with the one in the netlist. Each read device then draws about 38 uA at the fast corner and 85 C rather than the 21 uA of a node at VSS, and the 16 of them take 0.6 mA.

## Fix

The output pmos is 16 um wide in four fingers. The droop is now 61 mV at the fast corner with the heavier cell and 35 mV with the cell in the netlist, and the rise stays under 0.07 ns at the slow corner.
