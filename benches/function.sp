HILGEM function: a checkerboard and its inverse written and read back through the whole macro
.param vdd=1.2 vww=3.3

* supplies ramp up from zero, so the operating point is the trivial one at power-off
vdd VDD 0 pwl(0 0 5n 0 25n {vdd})
vss VSS 0 0
vww VWW 0 pwl(0 0 5n 0 25n {vww})

* bench clocks; the second refclk rise refreshes a written row while awake
vclk CLK 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
vrefclk REFCLK 0 pulse(0 {vdd} 450n 100p 100p 1.25u 2.5u)

* sense reference through the bench's source impedance
vref refsrc 0 pwl(0 0 5n 0 25n 0.3)
rref refsrc VREF 1k

xcore ROW15 ROW14 ROW13 ROW12 ROW11 ROW10 ROW9 ROW8 ROW7 ROW6 ROW5 ROW4 ROW3 ROW2 ROW1 ROW0 GO RD WR DC15 DC14 DC13 DC12 DC11 DC10 DC9 DC8 DC7 DC6 DC5 DC4 DC3 DC2 DC1 DC0 QC15 QC14 QC13 QC12 QC11 QC10 QC9 QC8 QC7 QC6 QC5 QC4 QC3 QC2 QC1 QC0 DONE VREF VDD VWW VSS hilgem_core

.include logic_cosim.spice
.include ../spice/hilgem_core.spice
.include ../spice/gc_column.spice
.include ../spice/gc_column_est.spice
.include ../spice/timing_gen.spice

.control
save BITS CLK REFCLK GO DONE VREF
tran 20p 3.5u 0 2n
meas tran bits_correct find v(BITS) at=3.49u
.endc
.end
