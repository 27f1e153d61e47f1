HILGEM retention power: one row refresh in SLEEP with CLK stopped, whole macro with the synthesised logic
.param vdd=1.2 vww=3.3
* reltol above 5e-4 stops at 'timestep too small' during the supply ramp
.option reltol=5e-4

* supplies ramp up from zero, so the operating point is the trivial one at power-off
vdd VDD 0 pwl(0 0 5n 0 25n {vdd})
vss VSS 0 0
vww VWW 0 pwl(0 0 5n 0 25n {vww})
vref refsrc 0 pwl(0 0 5n 0 25n 0.3)
rref refsrc VREF 1k

* CLK stopped and SLEEP held from reset; the mode is asleep after the falling edges at 0.3 and 2.8 us,
* so the rising edges at 4.05 and 6.55 us each refresh one row
vclk CLK 0 0
vsleep SLEEP 0 pwl(0 0 5n 0 25n {vdd})
vrstn RST_N 0 pwl(0 0 100n 0 100.1n {vdd})
vrefclk REFCLK 0 pulse({vdd} 0 300n 100p 100p 1.25u 2.5u)
vce CE 0 0
vwe WE 0 0
xmacro CLK RST_N CE WE 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 REFCLK SLEEP
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 READY VREF VDD VWW VSS hilgem

.include checkerboard_ic.spice
.include ../spice/hilgem.spice
.include ../spice/hilgem_core.spice
.include ../spice/gc_column.spice
.include ../spice/gc_column_est.spice
.include ../spice/timing_gen.spice
.include ../build/synth/hilgem_ctrl.spice

.control
save VDD VWW i(vdd) i(vww) xmacro.go xmacro.done
tran 20p 6.5u 0 50n

* one whole refclk period around a refresh, and the idle level at its end
let p_vdd = -v(VDD)*i(vdd)
let p_vww = -v(VWW)*i(vww)
meas tran e_vdd integ p_vdd from=4.0u to=6.5u
meas tran e_vww integ p_vww from=4.0u to=6.5u
meas tran idle_vdd avg p_vdd from=6.4u to=6.5u
meas tran idle_vww avg p_vww from=6.4u to=6.5u
meas tran refreshes when v(xmacro.done)=0.5*v(VDD) rise=1 from=4.0u
let period = 2.5u
let idle_uw = (idle_vdd + idle_vww)*1e6
let e_row_pj = (e_vdd + e_vww - (idle_vdd + idle_vww)*period)*1e12
let e_vww_pj = (e_vww - idle_vww*period)*1e12
let power_uw = e_row_pj*1e-12*400e3*1e6 + idle_uw
echo "e_row_pj = $&e_row_pj"
echo "e_vww_pj = $&e_vww_pj"
echo "idle_uw = $&idle_uw"
echo "power_uw = $&power_uw"
.endc
.end
