HILGEM retention power: one row refresh in SLEEP with CLK stopped, whole macro with the synthesised logic
.param vdd=1.2 vww=3.3

* full supply from the start, with the checkerboard and every column latch set
vdd VDD 0 {vdd}
vss VSS 0 0
vww VWW 0 {vww}
vref refsrc 0 0.3
rref refsrc VREF 1k

* CLK stopped and SLEEP held from reset. The awake tick at 1.55 us is lost to the stopped clock
* domain, the mode is asleep after the falling edge at 2.8 us, and the rise at 4.05 us refreshes
* one row.
vclk CLK 0 0
vsleep SLEEP 0 {vdd}
vrstn RST_N 0 pwl(0 0 100n 0 100.1n {vdd})
vrefclk REFCLK 0 pulse({vdd} 0 300n 100p 100p 1.25u 2.5u)
vce CE 0 0
vwe WE 0 0
xmacro CLK RST_N CE WE 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 REFCLK SLEEP
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 READY VREF VDD VWW VSS hilgem

* step grid through the refresh, see the function bench
vgrid grid 0 pulse(0 1m 4.045u 50p 50p 1f 100p 300)
rgrid grid 0 1g

.include checkerboard_ic.spice
.include latch_ic_macro.spice
.include ../spice/hilgem.spice
.include ../spice/hilgem_core.spice
.include ../spice/gc_column.spice
.include ../spice/gc_column_est.spice
.include ../spice/timing_gen.spice
.include ../build/synth/hilgem_ctrl.spice

.csparam supply={vdd}
.csparam rail={vww}

.control
save VDD VWW i(vdd) i(vww) xmacro.go xmacro.done xmacro.xcore.sae xmacro.xcore.xcol1.rbl xmacro.xcore.xcol2.rbl
+ xmacro.xcore.wwl0 xmacro.xcore.wwl1 xmacro.xcore.wwl2 xmacro.xcore.wwl3 xmacro.xcore.wwl4 xmacro.xcore.wwl5
+ xmacro.xcore.wwl6 xmacro.xcore.wwl7 xmacro.xcore.wwl8 xmacro.xcore.wwl9 xmacro.xcore.wwl10 xmacro.xcore.wwl11
+ xmacro.xcore.wwl12 xmacro.xcore.wwl13 xmacro.xcore.wwl14 xmacro.xcore.wwl15
+ xmacro.xcore.xcol1.xc1.sn xmacro.xcore.xcol2.xc1.sn xmacro.xcore.xcol3.xc1.sn xmacro.xcore.xcol4.xc1.sn
+ xmacro.xcore.xcol5.xc1.sn xmacro.xcore.xcol6.xc1.sn xmacro.xcore.xcol7.xc1.sn xmacro.xcore.xcol8.xc1.sn
+ xmacro.xcore.xcol9.xc1.sn xmacro.xcore.xcol10.xc1.sn xmacro.xcore.xcol11.xc1.sn xmacro.xcore.xcol12.xc1.sn
+ xmacro.xcore.xcol13.xc1.sn xmacro.xcore.xcol14.xc1.sn xmacro.xcore.xcol15.xc1.sn
tran 20p 6.5u 0 50n

* one whole refclk period around the refresh, and the idle level at its end
let p_vdd = -v(VDD)*i(vdd)
let p_vww = -v(VWW)*i(vww)
meas tran e_vdd integ p_vdd from=4.0u to=6.5u
meas tran e_vww integ p_vww from=4.0u to=6.5u
meas tran idle_vdd avg p_vdd from=6.4u to=6.5u
meas tran idle_vww avg p_vww from=6.4u to=6.5u
let period = 2.5u
let idle_uw = (idle_vdd + idle_vww)*1e6
let e_row_pj = (e_vdd + e_vww - (idle_vdd + idle_vww)*period)*1e12
let e_vww_pj = (e_vww - idle_vww*period)*1e12
let power_uw = e_row_pj*1e-12*400e3*1e6 + idle_uw
echo "e_row_pj = $&e_row_pj"
echo "e_vww_pj = $&e_vww_pj"
echo "idle_uw = $&idle_uw"
echo "power_uw = $&power_uw"

* the refreshed row, found by its word line
let refreshed = -1
let written = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran peak max v(xmacro.xcore.wwl$row) from=4.0u to=4.2u
  if peak > 0.5*rail
    let refreshed = $row
    let written = written + 1
  end
end
echo "refreshed_row = $&refreshed"
echo "rows_written = $&written"

* row 1 holds the checkerboard before and after its refresh: odd columns a 0, even a 1; column 0 is
* the drawn one, whose storage nodes the extracted netlist names otherwise
let held = 0
foreach column 2 4 6 8 10 12 14
  meas tran before find v(xmacro.xcore.xcol$column.xc1.sn) at=4.0u
  meas tran after find v(xmacro.xcore.xcol$column.xc1.sn) at=6.4u
  let held = held + (before > 0.5*supply) + (after > 0.5*supply)
end
foreach column 1 3 5 7 9 11 13 15
  meas tran before find v(xmacro.xcore.xcol$column.xc1.sn) at=4.0u
  meas tran after find v(xmacro.xcore.xcol$column.xc1.sn) at=6.4u
  let held = held + (before < 0.2) + (after < 0.2)
end
echo "checkerboard_held = $&held"

* bitlines of a stored 1 (column 2) and a stored 0 (column 1) at the sense instant
let half = 0.5*supply
meas tran sense when v(xmacro.xcore.sae)=$&half rise=1 from=4.0u
meas tran rbl_one find v(xmacro.xcore.xcol2.rbl) at=sense
meas tran rbl_zero find v(xmacro.xcore.xcol1.rbl) at=sense
let rbl_one_mv = rbl_one*1000
let rbl_zero_mv = rbl_zero*1000
echo "rbl_one_mv = $&rbl_one_mv"
echo "rbl_zero_mv = $&rbl_zero_mv"
.endc
.end
