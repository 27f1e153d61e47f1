wwl_driver testbench: edges, delay from EN, levels and idle current
.param vdd=1.2 vww=3.3
.include ../spice/wwl_driver.spice
.include ../spice/gc_cell.spice

* supplies, the driver's own sources measure its current
vdd vdd 0 {vdd}
vdrive vdd_drive 0 {vdd}
vww vww_drive 0 {vww}

* select from 1 to 25 ns, enable from 3 to 23 ns and again from 27 to 30 ns without select
vsel sel_src 0 pwl(0 0 1n 0 1.1n {vdd} 25n {vdd} 25.1n 0)
rsel sel_src sel 1k
ven en_src 0 pwl(0 0 3n 0 3.1n {vdd} 23n {vdd} 23.1n 0 27n 0 27.1n {vdd} 30n {vdd} 30.1n 0)
ren en_src en 1k

xdut sel en wwl vdd_drive vww_drive 0 wwl_driver

* a row of 16 cells, written checkerboard, and the word-line wire
xwire wwl 0 cparasitic c=6f
xcell0 wwl 0 0 0 vdd 0 gc_cell
xcell1 wwl vdd 0 0 vdd 0 gc_cell
xcell2 wwl 0 0 0 vdd 0 gc_cell
xcell3 wwl vdd 0 0 vdd 0 gc_cell
xcell4 wwl 0 0 0 vdd 0 gc_cell
xcell5 wwl vdd 0 0 vdd 0 gc_cell
xcell6 wwl 0 0 0 vdd 0 gc_cell
xcell7 wwl vdd 0 0 vdd 0 gc_cell
xcell8 wwl 0 0 0 vdd 0 gc_cell
xcell9 wwl vdd 0 0 vdd 0 gc_cell
xcell10 wwl 0 0 0 vdd 0 gc_cell
xcell11 wwl vdd 0 0 vdd 0 gc_cell
xcell12 wwl 0 0 0 vdd 0 gc_cell
xcell13 wwl vdd 0 0 vdd 0 gc_cell
xcell14 wwl 0 0 0 vdd 0 gc_cell
xcell15 wwl vdd 0 0 vdd 0 gc_cell

.nodeset v(xdut.up_top)={vww} v(wwl)=0

.tran 10p 36n

.control
run
let vdd0 = v(vdd)[0]
let vww0 = v(vww_drive)[0]
let half = vdd0/2
let wwl_half = vww0/2
let wwl_10 = 0.1*vww0
let wwl_90 = 0.9*vww0

* edges and delay from EN
meas tran t_rise trig v(wwl) val=$&wwl_10 rise=1 targ v(wwl) val=$&wwl_90 rise=1
meas tran t_fall trig v(wwl) val=$&wwl_90 fall=1 targ v(wwl) val=$&wwl_10 fall=1
meas tran t_on trig v(en) val=$&half rise=1 targ v(wwl) val=$&wwl_half rise=1
meas tran t_off trig v(en) val=$&half fall=1 targ v(wwl) val=$&wwl_half fall=1
meas tran t_off_low trig v(en) val=$&half fall=1 targ v(wwl) val=0.5 fall=1
let t_rise_ns = t_rise*1e9
let t_fall_ns = t_fall*1e9
let t_on_ns = t_on*1e9
let t_off_ns = t_off*1e9
let t_off_low_ns = t_off_low*1e9
print t_rise_ns t_fall_ns t_on_ns t_off_ns t_off_low_ns

* levels: full rail when selected, and no word line without SEL
meas tran wwl_high find v(wwl) at=22.9n
meas tran wwl_peak max v(wwl)
meas tran wwl_unselected max v(wwl) from=26n to=35n
let wwl_high_v = wwl_high
let wwl_overshoot_mv = (wwl_peak - vww0)*1e3
let wwl_unselected_mv = wwl_unselected*1e3
print wwl_high_v wwl_overshoot_mv wwl_unselected_mv

* idle current with the word line high, an upper bound because the cascode nodes still settle
meas tran i_vww_high avg i(vww) from=20n to=22.9n
meas tran i_vdd_high avg i(vdrive) from=20n to=22.9n
let idle_vww_high_na = abs(i_vww_high)*1e9
let idle_vdd_high_na = abs(i_vdd_high)*1e9
print idle_vww_high_na idle_vdd_high_na

* the thick-oxide stress of every device is in the stress bench

* idle current with the word line low, from the operating point at the start values of SEL and EN
op
let idle_vww_low_na = abs(i(vww))*1e9
let idle_vdd_low_na = abs(i(vdrive))*1e9
print idle_vww_low_na idle_vdd_low_na
.endc

.end
