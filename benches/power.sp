HILGEM retention power: one row refresh in SLEEP with CLK stopped, whole macro with the synthesised logic
.param vdd=1.2 vww=3.3

* supplies ramp up from zero, so the operating point is the trivial one at power-off; the word-line
* drivers hold every row low while VDD is low, so the checkerboard set at zero survives the ramp
vdd VDD 0 pwl(0 0 5n 0 25n {vdd})
vss VSS 0 0
vww VWW 0 pwl(0 0 5n 0 25n {vww})
vref refsrc 0 pwl(0 0 5n 0 25n 0.3)
rref refsrc VREF 1k

* CLK stopped and SLEEP held from reset. The awake tick at 1.55 us is lost to the stopped clock
* domain, the mode is asleep after the falling edge at 2.8 us, and the rise at 4.05 us refreshes
* one row.
vclk CLK 0 0
vsleep SLEEP 0 pwl(0 0 5n 0 25n {vdd})
vrstn RST_N 0 pwl(0 0 100n 0 100.1n {vdd})
vrefclk REFCLK 0 pulse({vdd} 0 300n 100p 100p 1.25u 2.5u)
vce CE 0 0
vwe WE 0 0

* the macro, flat so that every block's supply current can be probed
.include power_macro.spice

* Breakpoints through the supply ramp and the refresh. After a quiet stretch ngspice otherwise takes
* one long step into a switching event, and the solution goes to NaN ('timestep too small').
vramp ramp 0 pulse(0 1m 5n 100p 100p 100p 600p 34)
rramp ramp 0 1g
vgrid grid 0 pulse(0 1m 4.045u 100p 100p 100p 400p 75)
rgrid grid 0 1g

.include checkerboard_ic.spice
.include ../spice/gc_column.spice
.include ../spice/gc_column_est.spice
.include ../spice/timing_gen.spice
.include ../build/synth/hilgem_ctrl.spice

.csparam supply={vdd}
.csparam rail={vww}

.control
save VDD VWW i(vdd) i(vww) go done sae xcol1.rbl xcol2.rbl
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ xcol1.xc1.sn xcol2.xc1.sn xcol3.xc1.sn xcol4.xc1.sn xcol5.xc1.sn xcol6.xc1.sn xcol7.xc1.sn
+ xcol8.xc1.sn xcol9.xc1.sn xcol10.xc1.sn xcol11.xc1.sn xcol12.xc1.sn xcol13.xc1.sn xcol14.xc1.sn
+ xcol15.xc1.sn
+ xctrl:vdd#branch xtg:vdd#branch xtg:vww#branch
+ xbrow0:vdd#branch xbrow1:vdd#branch xbrow2:vdd#branch xbrow3:vdd#branch xbrow4:vdd#branch
+ xbrow5:vdd#branch xbrow6:vdd#branch xbrow7:vdd#branch xbrow8:vdd#branch xbrow9:vdd#branch
+ xbrow10:vdd#branch xbrow11:vdd#branch xbrow12:vdd#branch xbrow13:vdd#branch xbrow14:vdd#branch
+ xbrow15:vdd#branch xbgo:vdd#branch xbrd:vdd#branch xbwr:vdd#branch
+ xbdc0:vdd#branch xbdc1:vdd#branch xbdc2:vdd#branch xbdc3:vdd#branch xbdc4:vdd#branch
+ xbdc5:vdd#branch xbdc6:vdd#branch xbdc7:vdd#branch xbdc8:vdd#branch xbdc9:vdd#branch
+ xbdc10:vdd#branch xbdc11:vdd#branch xbdc12:vdd#branch xbdc13:vdd#branch xbdc14:vdd#branch
+ xbdc15:vdd#branch
+ xwwl0:vdd#branch xwwl1:vdd#branch xwwl2:vdd#branch xwwl3:vdd#branch xwwl4:vdd#branch
+ xwwl5:vdd#branch xwwl6:vdd#branch xwwl7:vdd#branch xwwl8:vdd#branch xwwl9:vdd#branch
+ xwwl10:vdd#branch xwwl11:vdd#branch xwwl12:vdd#branch xwwl13:vdd#branch xwwl14:vdd#branch
+ xwwl15:vdd#branch
+ xwwl0:vww#branch xwwl1:vww#branch xwwl2:vww#branch xwwl3:vww#branch xwwl4:vww#branch
+ xwwl5:vww#branch xwwl6:vww#branch xwwl7:vww#branch xwwl8:vww#branch xwwl9:vww#branch
+ xwwl10:vww#branch xwwl11:vww#branch xwwl12:vww#branch xwwl13:vww#branch xwwl14:vww#branch
+ xwwl15:vww#branch
+ xrwl0:vdd#branch xrwl1:vdd#branch xrwl2:vdd#branch xrwl3:vdd#branch xrwl4:vdd#branch
+ xrwl5:vdd#branch xrwl6:vdd#branch xrwl7:vdd#branch xrwl8:vdd#branch xrwl9:vdd#branch
+ xrwl10:vdd#branch xrwl11:vdd#branch xrwl12:vdd#branch xrwl13:vdd#branch xrwl14:vdd#branch
+ xrwl15:vdd#branch
+ xcol0:vdd#branch xcol1:vdd#branch xcol2:vdd#branch xcol3:vdd#branch xcol4:vdd#branch
+ xcol5:vdd#branch xcol6:vdd#branch xcol7:vdd#branch xcol8:vdd#branch xcol9:vdd#branch
+ xcol10:vdd#branch xcol11:vdd#branch xcol12:vdd#branch xcol13:vdd#branch xcol14:vdd#branch
+ xcol15:vdd#branch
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

* energy of the refresh by block, each less its own idle level; the parts add up to e_row_pj
let i_logic = i(xctrl:vdd)
let i_buffers = i(xbgo:vdd) + i(xbrd:vdd) + i(xbwr:vdd)
let i_timing = i(xtg:vdd)
let i_timing_vww = i(xtg:vww)
let i_wwl = i(xwwl0:vdd)
let i_wwl_vww = i(xwwl0:vww)
let i_rwl = i(xrwl0:vdd)
let i_columns = i(xcol0:vdd)
foreach index 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let i_wwl = i_wwl + i(xwwl$index:vdd)
  let i_wwl_vww = i_wwl_vww + i(xwwl$index:vww)
  let i_rwl = i_rwl + i(xrwl$index:vdd)
  let i_columns = i_columns + i(xcol$index:vdd)
end
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let i_buffers = i_buffers + i(xbrow$index:vdd) + i(xbdc$index:vdd)
end
let p_logic = v(VDD)*i_logic
let p_buffers = v(VDD)*i_buffers
let p_timing = v(VDD)*i_timing + v(VWW)*i_timing_vww
let p_wwl = v(VDD)*i_wwl + v(VWW)*i_wwl_vww
let p_rwl = v(VDD)*i_rwl
let p_columns = v(VDD)*i_columns
meas tran e_logic integ p_logic from=4.0u to=6.5u
meas tran e_buffers integ p_buffers from=4.0u to=6.5u
meas tran e_timing integ p_timing from=4.0u to=6.5u
meas tran e_wwl integ p_wwl from=4.0u to=6.5u
meas tran e_rwl integ p_rwl from=4.0u to=6.5u
meas tran e_columns integ p_columns from=4.0u to=6.5u
meas tran idle_logic avg p_logic from=6.4u to=6.5u
meas tran idle_buffers avg p_buffers from=6.4u to=6.5u
meas tran idle_timing avg p_timing from=6.4u to=6.5u
meas tran idle_wwl avg p_wwl from=6.4u to=6.5u
meas tran idle_rwl avg p_rwl from=6.4u to=6.5u
meas tran idle_columns avg p_columns from=6.4u to=6.5u
let e_logic_pj = (e_logic - idle_logic*period)*1e12
let e_buffers_pj = (e_buffers - idle_buffers*period)*1e12
let e_timing_pj = (e_timing - idle_timing*period)*1e12
let e_wwl_pj = (e_wwl - idle_wwl*period)*1e12
let e_rwl_pj = (e_rwl - idle_rwl*period)*1e12
let e_columns_pj = (e_columns - idle_columns*period)*1e12
let e_parts_pj = e_logic_pj + e_buffers_pj + e_timing_pj + e_wwl_pj + e_rwl_pj + e_columns_pj
echo "e_logic_pj = $&e_logic_pj"
echo "e_buffers_pj = $&e_buffers_pj"
echo "e_timing_pj = $&e_timing_pj"
echo "e_wwl_pj = $&e_wwl_pj"
echo "e_rwl_pj = $&e_rwl_pj"
echo "e_columns_pj = $&e_columns_pj"
echo "e_parts_pj = $&e_parts_pj"

* the refreshed row, found by its word line
let refreshed = -1
let written = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran peak max v(wwl$row) from=4.0u to=4.2u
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
  meas tran before find v(xcol$column.xc1.sn) at=4.0u
  meas tran after find v(xcol$column.xc1.sn) at=6.4u
  let held = held + (before > 0.5*supply) + (after > 0.5*supply)
end
foreach column 1 3 5 7 9 11 13 15
  meas tran before find v(xcol$column.xc1.sn) at=4.0u
  meas tran after find v(xcol$column.xc1.sn) at=6.4u
  let held = held + (before < 0.2) + (after < 0.2)
end
echo "checkerboard_held = $&held"

* bitlines of a stored 1 (column 2) and a stored 0 (column 1) at the sense instant
let half = 0.5*supply
meas tran sense when v(sae)=$&half rise=1 from=4.0u
meas tran rbl_one find v(xcol2.rbl) at=sense
meas tran rbl_zero find v(xcol1.rbl) at=sense
let rbl_one_mv = rbl_one*1000
let rbl_zero_mv = rbl_zero*1000
echo "rbl_one_mv = $&rbl_one_mv"
echo "rbl_zero_mv = $&rbl_zero_mv"
.endc
.end
