rwl_driver testbench: droop under 16 read currents, edges and delay from EN
.param vdd=1.2 vww=3.3
.include ../spice/rwl_driver.spice
.include ../spice/gc_cell.spice

* supplies, the driver's own source measures its current
vdd vdd 0 {vdd}
vdrive vdd_drive 0 {vdd}
vww vww 0 {vww}

* select from 3 to 20 ns; enable from 4 to 10 ns (rbl held low), 13 to 18 ns (rbl floating), 22 to 26 ns (no select)
vsel sel_src 0 pwl(0 0 3n 0 3.1n {vdd} 20n {vdd} 20.1n 0)
rsel sel_src sel 1k
ven en_src 0 pwl(0 0 4n 0 4.1n {vdd} 10n {vdd} 10.1n 0 13n 0 13.1n {vdd} 18n {vdd} 18.1n 0 22n 0 22.1n {vdd} 26n {vdd} 26.1n 0)
ren en_src en 1k

xdut sel en rwl vdd_drive 0 rwl_driver
xwire rwl 0 cparasitic c=10f

* a row of cells written to 0 before 1.6 ns, each on its own predischarged read bitline
* The predischarge stays on during the first read, so every cell draws its largest current (rbl at VSS).
vwwl wwl_src 0 pwl(0 {vww} 1.5n {vww} 1.6n 0)
rwwl wwl_src wwl 1k
vpre pre_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0 18.5n 0 18.6n {vdd})
rpre pre_src pre 1k
xcell0 wwl 0 rwl rbl0 vdd 0 gc_cell
xrbl0 rbl0 0 cparasitic c=25f
xpre0 rbl0 pre 0 0 sg13_lv_nmos w=1u l=0.13u
xcell1 wwl 0 rwl rbl1 vdd 0 gc_cell
xrbl1 rbl1 0 cparasitic c=25f
xpre1 rbl1 pre 0 0 sg13_lv_nmos w=1u l=0.13u
xcell2 wwl 0 rwl rbl2 vdd 0 gc_cell
xrbl2 rbl2 0 cparasitic c=25f
xpre2 rbl2 pre 0 0 sg13_lv_nmos w=1u l=0.13u
xcell3 wwl 0 rwl rbl3 vdd 0 gc_cell
xrbl3 rbl3 0 cparasitic c=25f
xpre3 rbl3 pre 0 0 sg13_lv_nmos w=1u l=0.13u
xcell4 wwl 0 rwl rbl4 vdd 0 gc_cell
xrbl4 rbl4 0 cparasitic c=25f
xpre4 rbl4 pre 0 0 sg13_lv_nmos w=1u l=0.13u
xcell5 wwl 0 rwl rbl5 vdd 0 gc_cell
xrbl5 rbl5 0 cparasitic c=25f
xpre5 rbl5 pre 0 0 sg13_lv_nmos w=1u l=0.13u
xcell6 wwl 0 rwl rbl6 vdd 0 gc_cell
xrbl6 rbl6 0 cparasitic c=25f
xpre6 rbl6 pre 0 0 sg13_lv_nmos w=1u l=0.13u
xcell7 wwl 0 rwl rbl7 vdd 0 gc_cell
xrbl7 rbl7 0 cparasitic c=25f
xpre7 rbl7 pre 0 0 sg13_lv_nmos w=1u l=0.13u
xcell8 wwl 0 rwl rbl8 vdd 0 gc_cell
xrbl8 rbl8 0 cparasitic c=25f
xpre8 rbl8 pre 0 0 sg13_lv_nmos w=1u l=0.13u
xcell9 wwl 0 rwl rbl9 vdd 0 gc_cell
xrbl9 rbl9 0 cparasitic c=25f
xpre9 rbl9 pre 0 0 sg13_lv_nmos w=1u l=0.13u
xcell10 wwl 0 rwl rbl10 vdd 0 gc_cell
xrbl10 rbl10 0 cparasitic c=25f
xpre10 rbl10 pre 0 0 sg13_lv_nmos w=1u l=0.13u
xcell11 wwl 0 rwl rbl11 vdd 0 gc_cell
xrbl11 rbl11 0 cparasitic c=25f
xpre11 rbl11 pre 0 0 sg13_lv_nmos w=1u l=0.13u
xcell12 wwl 0 rwl rbl12 vdd 0 gc_cell
xrbl12 rbl12 0 cparasitic c=25f
xpre12 rbl12 pre 0 0 sg13_lv_nmos w=1u l=0.13u
xcell13 wwl 0 rwl rbl13 vdd 0 gc_cell
xrbl13 rbl13 0 cparasitic c=25f
xpre13 rbl13 pre 0 0 sg13_lv_nmos w=1u l=0.13u
xcell14 wwl 0 rwl rbl14 vdd 0 gc_cell
xrbl14 rbl14 0 cparasitic c=25f
xpre14 rbl14 pre 0 0 sg13_lv_nmos w=1u l=0.13u
xcell15 wwl 0 rwl rbl15 vdd 0 gc_cell
xrbl15 rbl15 0 cparasitic c=25f
xpre15 rbl15 pre 0 0 sg13_lv_nmos w=1u l=0.13u

.tran 10p 28n

.control
run
let vdd0 = v(vdd)[0]
let half = vdd0/2
let rwl_10 = 0.1*vdd0
let rwl_90 = 0.9*vdd0

* droop with 16 read currents into held-low bitlines
meas tran rwl_held find v(rwl) at=9.9n
meas tran i_held find i(vdrive) at=9.9n
let droop_mv = (vdd0 - rwl_held)*1e3
let read_current_ua = abs(i_held)*1e6
print droop_mv read_current_ua

* edges and delay from EN with floating bitlines
meas tran t_rise trig v(rwl) val=$&rwl_10 rise=2 targ v(rwl) val=$&rwl_90 rise=2
meas tran t_fall trig v(rwl) val=$&rwl_90 fall=2 targ v(rwl) val=$&rwl_10 fall=2
meas tran t_on trig v(en) val=$&half rise=2 targ v(rwl) val=$&half rise=2
meas tran t_off trig v(en) val=$&half fall=2 targ v(rwl) val=$&half fall=2
meas tran rwl_dip min v(rwl) from=14n to=18n
let t_rise_ns = t_rise*1e9
let t_fall_ns = t_fall*1e9
let t_on_ns = t_on*1e9
let t_off_ns = t_off*1e9
let droop_floating_mv = (vdd0 - rwl_dip)*1e3
print t_rise_ns t_fall_ns t_on_ns t_off_ns droop_floating_mv

* no read word line without SEL
meas tran rwl_unselected max v(rwl) from=21n to=27n
let rwl_unselected_mv = rwl_unselected*1e3
print rwl_unselected_mv

* idle current, row deselected
meas tran i_idle avg i(vdrive) from=27n to=28n
let idle_na = abs(i_idle)*1e9
print idle_na
.endc

.end
