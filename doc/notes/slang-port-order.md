# Port order of the synthesised netlist

The written subcircuit listed port a ahead of clk, while hilgem_ctrl declares clk, rst_n, ce, we and then a. A deck that instantiates the netlist in declaration order would have connected the address to the clock.

## Cause

read_slang placed a first in the module's port list. read_verilog -sv keeps the declaration order.

## Fix

synth/hilgem_ctrl.ys reads the RTL with read_verilog -sv, and the .SUBCKT line now follows the declaration, each vector MSB first, with VDD and VSS last.
