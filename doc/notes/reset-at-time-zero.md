# Reset missed at time zero

In the first run of the function host with the logic, the row select came out unknown and the core saw no one-hot row, although the host drove RST_N low from time zero.

## Cause

The host assigned rst_n = 0 at time zero, in the same time step in which the flops' always blocks start. Where the assignment ran first, those blocks never saw the negative edge. The CLK domain still reset at its first CLK edge, because its flops sample rst_n low, but the refresh sequencer's flops had no REFCLK edge during reset and stayed unknown.

## Fix

The host drops RST_N with `#0`, after every process has reached its event control, and holds it for three CLK cycles. The logic testbench drops RST_N at 1 ns.
