HILGEM retention power: a sleep refresh of a checkerboard row after its neighbour's, whole macro with every column drawn and the synthesised logic
.param vdd=1.2 vww=3.3

* supplies ramp up from zero, so the operating point is the trivial one at power-off; the word-line
* drivers hold every row low while VDD is low, so the checkerboard set at zero survives the ramp.
* Each group of blocks has a source of its own, so that the refresh energy splits by block.
vdd_logic VDD_LOGIC 0 pwl(0 0 5n 0 25n {vdd})
vdd_buffers VDD_BUFFERS 0 pwl(0 0 5n 0 25n {vdd})
vdd_timing VDD_TIMING 0 pwl(0 0 5n 0 25n {vdd})
vdd_wwl VDD_WWL 0 pwl(0 0 5n 0 25n {vdd})
vdd_rwl VDD_RWL 0 pwl(0 0 5n 0 25n {vdd})
vdd_columns VDD_COLUMNS 0 pwl(0 0 5n 0 25n {vdd})
vww_timing VWW_TIMING 0 pwl(0 0 5n 0 25n {vww})
vww_wwl VWW_WWL 0 pwl(0 0 5n 0 25n {vww})
vss VSS 0 0
vref refsrc 0 pwl(0 0 5n 0 25n 0.3)
rref refsrc VREF 1k

* CLK stopped and SLEEP held from reset. The awake tick at 1.55 us is lost to the stopped clock
* domain, the mode is asleep after the falling edge at 2.8 us, the rise at 4.05 us refreshes row 1
* and the rise at 6.55 us row 2. The second refresh is the one measured: every column latch then
* holds the neighbouring row's data, the inverse of a checkerboard row, and changes state.
vclk CLK 0 0
vsleep SLEEP 0 pwl(0 0 5n 0 25n {vdd})
vrstn RST_N 0 pwl(0 0 100n 0 100.1n {vdd})
vrefclk REFCLK 0 pulse({vdd} 0 300n 100p 100p 1.25u 2.5u)
vce CE 0 0
vwe WE 0 0

* the macro, flat so that every group of blocks has its own supplies
.include power_macro.spice

* Breakpoints through the supply ramp and the refresh. After a quiet stretch ngspice otherwise takes
* one long step into a switching event, and the solution goes to NaN ('timestep too small').
vramp ramp 0 pulse(0 1m 5n 100p 100p 100p 600p 34)
rramp ramp 0 1g
vgrid grid 0 pulse(0 1m 4.045u 100p 100p 100p 400p 75)
rgrid grid 0 1g
vgrid2 grid2 0 pulse(0 1m 6.545u 100p 100p 100p 400p 75)
rgrid2 grid2 0 1g

.include checkerboard_ic.spice
.include ../spice/gc_column.spice
.include ../spice/timing_gen.spice
.include ../build/synth/hilgem_ctrl.spice

.csparam supply={vdd}
.csparam rail={vww}

.control
save VDD_LOGIC VWW_WWL i(vdd_logic) i(vdd_buffers) i(vdd_timing) i(vdd_wwl) i(vdd_rwl) i(vdd_columns)
+ i(vww_timing) i(vww_wwl) go done sae xcol1.rbl xcol2.rbl
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ xcol0.xc2_sn xcol1.xc2_sn xcol2.xc2_sn xcol3.xc2_sn xcol4.xc2_sn xcol5.xc2_sn xcol6.xc2_sn
+ xcol7.xc2_sn xcol8.xc2_sn xcol9.xc2_sn xcol10.xc2_sn xcol11.xc2_sn xcol12.xc2_sn xcol13.xc2_sn
+ xcol14.xc2_sn xcol15.xc2_sn
+ xcol0.zero xcol1.zero xcol2.zero xcol3.zero xcol4.zero xcol5.zero xcol6.zero xcol7.zero
+ xcol8.zero xcol9.zero xcol10.zero xcol11.zero xcol12.zero xcol13.zero xcol14.zero xcol15.zero
tran 20p 9u 0 50n
let reached = time[length(time) - 1]
let complete = reached ge 9u - 1n

* the second refresh's refclk period, each group less its own idle level at the end
let start = 6.5u
let period = 2.5u
let finish = start + period
let quiet = finish - 100n
let select_end = start + 200n
let p_logic = -v(VDD_LOGIC)*i(vdd_logic)
let p_buffers = -v(VDD_LOGIC)*i(vdd_buffers)
let p_timing = -v(VDD_LOGIC)*i(vdd_timing) - v(VWW_WWL)*i(vww_timing)
let p_wwl = -v(VDD_LOGIC)*i(vdd_wwl) - v(VWW_WWL)*i(vww_wwl)
let p_rwl = -v(VDD_LOGIC)*i(vdd_rwl)
let p_columns = -v(VDD_LOGIC)*i(vdd_columns)
let p_vww = -v(VWW_WWL)*(i(vww_timing) + i(vww_wwl))
let p_total = p_logic + p_buffers + p_timing + p_wwl + p_rwl + p_columns
meas tran e_total integ p_total from=$&start to=$&finish
meas tran idle_total avg p_total from=$&quiet to=$&finish
meas tran e_vww integ p_vww from=$&start to=$&finish
meas tran idle_vww avg p_vww from=$&quiet to=$&finish
meas tran e_logic integ p_logic from=$&start to=$&finish
meas tran e_buffers integ p_buffers from=$&start to=$&finish
meas tran e_timing integ p_timing from=$&start to=$&finish
meas tran e_wwl integ p_wwl from=$&start to=$&finish
meas tran e_rwl integ p_rwl from=$&start to=$&finish
meas tran e_columns integ p_columns from=$&start to=$&finish
meas tran idle_logic avg p_logic from=$&quiet to=$&finish
meas tran idle_buffers avg p_buffers from=$&quiet to=$&finish
meas tran idle_timing avg p_timing from=$&quiet to=$&finish
meas tran idle_wwl avg p_wwl from=$&quiet to=$&finish
meas tran idle_rwl avg p_rwl from=$&quiet to=$&finish
meas tran idle_columns avg p_columns from=$&quiet to=$&finish
let idle_uw = idle_total*1e6
let e_row_pj = (e_total - idle_total*period)*1e12
let e_vww_pj = (e_vww - idle_vww*period)*1e12
let e_logic_pj = (e_logic - idle_logic*period)*1e12
let e_buffers_pj = (e_buffers - idle_buffers*period)*1e12
let e_timing_pj = (e_timing - idle_timing*period)*1e12
let e_wwl_pj = (e_wwl - idle_wwl*period)*1e12
let e_rwl_pj = (e_rwl - idle_rwl*period)*1e12
let e_columns_pj = (e_columns - idle_columns*period)*1e12
echo "e_row_pj = $&e_row_pj"
echo "e_vww_pj = $&e_vww_pj"
echo "idle_uw = $&idle_uw"
echo "e_logic_pj = $&e_logic_pj"
echo "e_buffers_pj = $&e_buffers_pj"
echo "e_timing_pj = $&e_timing_pj"
echo "e_wwl_pj = $&e_wwl_pj"
echo "e_rwl_pj = $&e_rwl_pj"
echo "e_columns_pj = $&e_columns_pj"

* rows written by each refresh, found by their word lines: row 1 alone, then row 2 alone
let first_row = -1
let first_rows = 0
let refreshed = -1
let written = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran peak max v(wwl$row) from=4.0u to=4.2u
  if peak gt 0.5*rail
    let first_row = $row
    let first_rows = first_rows + 1
  end
  meas tran peak max v(wwl$row) from=$&start to=$&select_end
  if peak gt 0.5*rail
    let refreshed = $row
    let written = written + 1
  end
end
echo "first_row = $&first_row"
echo "refreshed_row = $&refreshed"
echo "rows_written = $&written"

* row 2 holds the checkerboard before and after its refresh: odd columns a 1, even a 0
let held = 0
foreach node xcol1.xc2_sn xcol3.xc2_sn xcol5.xc2_sn xcol7.xc2_sn xcol9.xc2_sn xcol11.xc2_sn xcol13.xc2_sn xcol15.xc2_sn
  meas tran before find v($node) at=$&start
  meas tran after find v($node) at=$&quiet
  let held = held + (before gt 0.5*supply) + (after gt 0.5*supply)
end
foreach node xcol0.xc2_sn xcol2.xc2_sn xcol4.xc2_sn xcol6.xc2_sn xcol8.xc2_sn xcol10.xc2_sn xcol12.xc2_sn xcol14.xc2_sn
  meas tran before find v($node) at=$&start
  meas tran after find v($node) at=$&quiet
  let held = held + (before lt 0.2) + (after lt 0.2)
end
echo "checkerboard_held = $&held"

* column latches that change state in the measured refresh, from row 1's data to row 2's
let changed = 0
foreach node xcol0.zero xcol1.zero xcol2.zero xcol3.zero xcol4.zero xcol5.zero xcol6.zero xcol7.zero
+ xcol8.zero xcol9.zero xcol10.zero xcol11.zero xcol12.zero xcol13.zero xcol14.zero xcol15.zero
  meas tran before find v($node) at=$&start
  meas tran after find v($node) at=$&quiet
  let changed = changed + ((before gt 0.5*supply) ne (after gt 0.5*supply))
end
echo "latches_changed = $&changed"

* bitlines of a stored 1 (column 1) and a stored 0 (column 2) at the sense instant
let half = 0.5*supply
meas tran sense when v(sae)=$&half rise=1 from=$&start
meas tran rbl_one find v(xcol1.rbl) at=$&sense
meas tran rbl_zero find v(xcol2.rbl) at=$&sense
let rbl_one_mv = rbl_one*1000
let rbl_zero_mv = rbl_zero*1000
echo "rbl_one_mv = $&rbl_one_mv"
echo "rbl_zero_mv = $&rbl_zero_mv"

* the figure stands only for a whole run in which row 2's refresh followed row 1's, each alone
if complete and first_row eq 1 and first_rows eq 1 and refreshed eq 2 and written eq 1
  let power_uw = e_row_pj*1e-12*400e3*1e6 + idle_uw
  echo "power_uw = $&power_uw"
else
  echo "error: the transient ended at $&reached s, or the refreshes were not of row 1 and then row 2 alone"
end
.endc
.end
