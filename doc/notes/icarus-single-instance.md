# One Icarus instance per ngspice process

The function bench was planned with hilgem_ctrl and function_host as two d_cosim instances, each running its own Icarus image. ngspice stops before the transient with "This VVP simulation has already run and can not be reused" for the second one.

## Cause

libvvp, the Icarus runtime that ivlng loads, keeps its simulation in global state and runs once in a process. Pointing the second instance at a copy of libvvp.so through lib_args does not help either, because the copy binds to the first copy's symbols and aborts in codespace_init.

## Fix

The host and hilgem_ctrl are compiled into one image with the wrapper benches/function_logic.v, and run as one d_cosim instance (build/cosim/function_logic.vvp). Any other Verilog in the same deck must use Verilator (vlnggen), as the stand-in core of the logic's own cosimulation check does.
