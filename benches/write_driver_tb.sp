write_driver testbench: wbl settling from D, from the latched bit and from WEN, and wbl held at VSS while WEN is low
.param vdd=1.2 vww=3.3
.include ../spice/write_driver.spice
.include ../spice/gc_cell.spice

* supplies, the driver's own source measures its current
vdd vdd 0 {vdd}
vdrive vdd_drive 0 {vdd}
vww vww 0 {vww}

* host write to 20 ns: WB low, D high except from 6 to 10 ns, the latched bit high throughout.
* Write-back from 20 ns: WB high, D low, the bit high until 28 ns. WEN from 2 to 14 and 22 to 34 ns.
vd d_src 0 pwl(0 {vdd} 6n {vdd} 6.1n 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0)
rd d_src d 1k
vbit bit_src 0 pwl(0 {vdd} 28n {vdd} 28.1n 0)
rbit bit_src bit 1k
vwb wb_src 0 pwl(0 0 20n 0 20.1n {vdd})
rwb wb_src wb 1k
vwen wen_src 0 pwl(0 0 2n 0 2.1n {vdd} 14n {vdd} 14.1n 0 22n 0 22.1n {vdd} 34n {vdd} 34.1n 0)
rwen wen_src wen 1k

xdut d bit wb wen wbl vdd_drive 0 write_driver

* a column of 16 write devices, one row selected during the write, and the bitline wire
vwwl wwl_src 0 pwl(0 0 1.5n 0 1.6n {vww} 13.5n {vww} 13.6n 0 21.5n 0 21.6n {vww} 33.5n {vww} 33.6n 0)
rwwl wwl_src wwl 1k
xwire wbl 0 cparasitic c=8f
xcell0 wwl wbl 0 0 vdd 0 gc_cell
xcell1 0 wbl 0 0 vdd 0 gc_cell
xcell2 0 wbl 0 0 vdd 0 gc_cell
xcell3 0 wbl 0 0 vdd 0 gc_cell
xcell4 0 wbl 0 0 vdd 0 gc_cell
xcell5 0 wbl 0 0 vdd 0 gc_cell
xcell6 0 wbl 0 0 vdd 0 gc_cell
xcell7 0 wbl 0 0 vdd 0 gc_cell
xcell8 0 wbl 0 0 vdd 0 gc_cell
xcell9 0 wbl 0 0 vdd 0 gc_cell
xcell10 0 wbl 0 0 vdd 0 gc_cell
xcell11 0 wbl 0 0 vdd 0 gc_cell
xcell12 0 wbl 0 0 vdd 0 gc_cell
xcell13 0 wbl 0 0 vdd 0 gc_cell
xcell14 0 wbl 0 0 vdd 0 gc_cell
xcell15 0 wbl 0 0 vdd 0 gc_cell

.tran 10p 40n

.control
run
let vdd0 = v(vdd)[0]
let half = vdd0/2
let wbl_95 = 0.95*vdd0
let wbl_05 = 0.05*vdd0

* settling to within 5% of the rail, from WEN and from D
meas tran t_rise_wen trig v(wen) val=$&half rise=1 targ v(wbl) val=$&wbl_95 rise=1 td=2n
meas tran t_fall_d trig v(d) val=$&half fall=1 targ v(wbl) val=$&wbl_05 fall=1 td=6n
meas tran t_rise_d trig v(d) val=$&half rise=1 targ v(wbl) val=$&wbl_95 rise=1 td=10n
meas tran t_fall_wen trig v(wen) val=$&half fall=1 targ v(wbl) val=$&wbl_05 fall=1 td=14n
meas tran t_rise_back trig v(wen) val=$&half rise=1 td=20n targ v(wbl) val=$&wbl_95 rise=1 td=20n
meas tran t_fall_bit trig v(bit) val=$&half fall=1 targ v(wbl) val=$&wbl_05 fall=1 td=28n
let t_settle_rise_ns = max(max(t_rise_wen, t_rise_d), t_rise_back)*1e9
let t_settle_fall_ns = max(max(t_fall_d, t_fall_wen), t_fall_bit)*1e9
print t_settle_rise_ns t_settle_fall_ns

* wbl with WEN low and D high, while the row's word line rises
meas tran wbl_idle max v(wbl) from=0 to=2n
meas tran wbl_after max v(wbl) from=15n to=20n
let wbl_idle_mv = max(wbl_idle, wbl_after)*1e3
print wbl_idle_mv

* levels while WEN is high
meas tran wbl_one find v(wbl) at=5.9n
meas tran wbl_zero find v(wbl) at=9.9n
meas tran wbl_back_one find v(wbl) at=27.9n
meas tran wbl_back_zero find v(wbl) at=33.9n
let wbl_one_v = min(wbl_one, wbl_back_one)
let wbl_zero_mv = max(wbl_zero, wbl_back_zero)*1e3
print wbl_one_v wbl_zero_mv

* idle current, WEN low
meas tran i_idle avg i(vdrive) from=18n to=20n
let idle_na = abs(i_idle)*1e9
print idle_na
.endc

.end
