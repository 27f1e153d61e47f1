# Supplies and subcircuit in write_spice

Yosys write_spice gave a netlist that ngspice could not use. The design was written as bare instances with no .SUBCKT line, and the kit cells had neither their SPICE port order nor the VDD and VSS pins.

## Cause

write_spice writes the module with the top attribute as top-level lines. It takes each cell's port order from the cell's module in the design, which read_liberty creates from the Liberty pin order without power pins, because the kit's Liberty has no pg_pin entries.

## Fix

Before write_spice the script unsets the top attribute and reads blackbox stubs (build/synth/sg13g2_ports.v) made by synth.mk from the .subckt lines of the kit SPICE, without the two supply pins. synth.mk then adds VDD VSS to the .SUBCKT line and before the cell name on every instance, since every kit cell ends its port list with VDD VSS. Constant nets are written as VDD and VSS through -pos and -neg.
