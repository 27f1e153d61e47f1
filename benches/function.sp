HILGEM function: a checkerboard and its inverse written and read back through the whole macro
.param vdd=1.2 vww=3.3

* full supply from the start; the operating point holds every latch in a defined state
vdd VDD 0 {vdd}
vss VSS 0 0
vww VWW 0 {vww}

* bench clocks. The refclk rise at 420 ns refreshes row 0 during the first writes, and at tt the
* next rise comes after the host's last check.
vclk CLK 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
vrefclk REFCLK 0 pulse(0 {vdd} 420n 100p 100p 1.25u 2.5u)

* sense reference through the bench's source impedance
vref refsrc 0 0.3
rref refsrc VREF 1k

xcore ROW15 ROW14 ROW13 ROW12 ROW11 ROW10 ROW9 ROW8 ROW7 ROW6 ROW5 ROW4 ROW3 ROW2 ROW1 ROW0 GO RD WR WB DC15 DC14 DC13 DC12 DC11 DC10 DC9 DC8 DC7 DC6 DC5 DC4 DC3 DC2 DC1 DC0 QC15 QC14 QC13 QC12 QC11 QC10 QC9 QC8 QC7 QC6 QC5 QC4 QC3 QC2 QC1 QC0 DONE VREF VDD VWW VSS hilgem_core

.include logic_cosim.spice
.include latch_ic_function.spice
.include ../spice/hilgem_core.spice
.include ../spice/gc_column.spice
.include ../spice/gc_column_est.spice
.include ../spice/timing_gen.spice

* bits only, so a coarser tolerance than the column benches'
.option reltol=3e-3

.control
* xspice devices cut trtol to 1, which triples the time points; 7 is what the column benches use
set xtrtol=7
save BITS FINISHED CLK REFCLK GO DONE RD WR ROW0 VREF
* The step is held to 0.1 ns. A longer step can run into a switching event, where the solution
* goes to NaN ('timestep too small'): 0.25 ns stopped the slow corner 3 ns into a write, and
* 0.2 ns the fast corner as SAE rose in a read (doc/notes on runs aborted with that message).
* The run stops on the host's finished, 2.70 us at tt with two-cycle accesses. The stop
* time covers every access taking three cycles (4.1 us), and a host that never finishes leaves
* bits_correct unmeasured.
stop when v(FINISHED) > 0.5
tran 20p 4.5u 0 0.1n
meas tran bits_correct find v(BITS) when v(FINISHED)=0.5 rise=1
write function.raw
.endc
.end
