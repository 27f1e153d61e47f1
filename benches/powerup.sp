HILGEM power-up: the row-driver set and the timing generator with VWW first and with VDD first
.param vdd=1.2 vww=3.3
.csparam supply_vdd={vdd}
.csparam supply_vww={vww}

* supply ramps, rewritten by the control block for the second order
vdd vdd 0 pwl(0 0 3u 0 5u {vdd} 6u {vdd})
vww vww 0 pwl(0 0 1u 0 3u {vww} 6u {vww})

* reset state, every row select and GO, RD and WR held low through kit buffers
vlow low 0 0
rlow low low_in 1k
XBGO go low_in vdd 0 sg13g2_buf_2
XBRD rd low_in vdd 0 sg13g2_buf_2
XBWR wr low_in vdd 0 sg13g2_buf_2
XBR0 row0 low_in vdd 0 sg13g2_buf_1
XBR1 row1 low_in vdd 0 sg13g2_buf_1
XBR2 row2 low_in vdd 0 sg13g2_buf_1
XBR3 row3 low_in vdd 0 sg13g2_buf_1
XBR4 row4 low_in vdd 0 sg13g2_buf_1
XBR5 row5 low_in vdd 0 sg13g2_buf_1
XBR6 row6 low_in vdd 0 sg13g2_buf_1
XBR7 row7 low_in vdd 0 sg13g2_buf_1
XBR8 row8 low_in vdd 0 sg13g2_buf_1
XBR9 row9 low_in vdd 0 sg13g2_buf_1
XBR10 row10 low_in vdd 0 sg13g2_buf_1
XBR11 row11 low_in vdd 0 sg13g2_buf_1
XBR12 row12 low_in vdd 0 sg13g2_buf_1
XBR13 row13 low_in vdd 0 sg13g2_buf_1
XBR14 row14 low_in vdd 0 sg13g2_buf_1
XBR15 row15 low_in vdd 0 sg13g2_buf_1

XTG go rd wr pre rwl_en sae wwl_en wen done vdd vww 0 timing_gen

* 16 row drivers, each with 16 write-device gates and the row wire
XWWL0 row0 wwl_en wwl0 vdd vww 0 wwl_driver
XGATE0 0 wwl0 0 0 sg13_hv_nmos w=4.8u l=1.0u $ the 16 gates of 0.3 by 1.0 um as one device
XWIRE0 wwl0 0 cparasitic c=8f
XWWL1 row1 wwl_en wwl1 vdd vww 0 wwl_driver
XGATE1 0 wwl1 0 0 sg13_hv_nmos w=4.8u l=1.0u $ the 16 gates of 0.3 by 1.0 um as one device
XWIRE1 wwl1 0 cparasitic c=8f
XWWL2 row2 wwl_en wwl2 vdd vww 0 wwl_driver
XGATE2 0 wwl2 0 0 sg13_hv_nmos w=4.8u l=1.0u $ the 16 gates of 0.3 by 1.0 um as one device
XWIRE2 wwl2 0 cparasitic c=8f
XWWL3 row3 wwl_en wwl3 vdd vww 0 wwl_driver
XGATE3 0 wwl3 0 0 sg13_hv_nmos w=4.8u l=1.0u $ the 16 gates of 0.3 by 1.0 um as one device
XWIRE3 wwl3 0 cparasitic c=8f
XWWL4 row4 wwl_en wwl4 vdd vww 0 wwl_driver
XGATE4 0 wwl4 0 0 sg13_hv_nmos w=4.8u l=1.0u $ the 16 gates of 0.3 by 1.0 um as one device
XWIRE4 wwl4 0 cparasitic c=8f
XWWL5 row5 wwl_en wwl5 vdd vww 0 wwl_driver
XGATE5 0 wwl5 0 0 sg13_hv_nmos w=4.8u l=1.0u $ the 16 gates of 0.3 by 1.0 um as one device
XWIRE5 wwl5 0 cparasitic c=8f
XWWL6 row6 wwl_en wwl6 vdd vww 0 wwl_driver
XGATE6 0 wwl6 0 0 sg13_hv_nmos w=4.8u l=1.0u $ the 16 gates of 0.3 by 1.0 um as one device
XWIRE6 wwl6 0 cparasitic c=8f
XWWL7 row7 wwl_en wwl7 vdd vww 0 wwl_driver
XGATE7 0 wwl7 0 0 sg13_hv_nmos w=4.8u l=1.0u $ the 16 gates of 0.3 by 1.0 um as one device
XWIRE7 wwl7 0 cparasitic c=8f
XWWL8 row8 wwl_en wwl8 vdd vww 0 wwl_driver
XGATE8 0 wwl8 0 0 sg13_hv_nmos w=4.8u l=1.0u $ the 16 gates of 0.3 by 1.0 um as one device
XWIRE8 wwl8 0 cparasitic c=8f
XWWL9 row9 wwl_en wwl9 vdd vww 0 wwl_driver
XGATE9 0 wwl9 0 0 sg13_hv_nmos w=4.8u l=1.0u $ the 16 gates of 0.3 by 1.0 um as one device
XWIRE9 wwl9 0 cparasitic c=8f
XWWL10 row10 wwl_en wwl10 vdd vww 0 wwl_driver
XGATE10 0 wwl10 0 0 sg13_hv_nmos w=4.8u l=1.0u $ the 16 gates of 0.3 by 1.0 um as one device
XWIRE10 wwl10 0 cparasitic c=8f
XWWL11 row11 wwl_en wwl11 vdd vww 0 wwl_driver
XGATE11 0 wwl11 0 0 sg13_hv_nmos w=4.8u l=1.0u $ the 16 gates of 0.3 by 1.0 um as one device
XWIRE11 wwl11 0 cparasitic c=8f
XWWL12 row12 wwl_en wwl12 vdd vww 0 wwl_driver
XGATE12 0 wwl12 0 0 sg13_hv_nmos w=4.8u l=1.0u $ the 16 gates of 0.3 by 1.0 um as one device
XWIRE12 wwl12 0 cparasitic c=8f
XWWL13 row13 wwl_en wwl13 vdd vww 0 wwl_driver
XGATE13 0 wwl13 0 0 sg13_hv_nmos w=4.8u l=1.0u $ the 16 gates of 0.3 by 1.0 um as one device
XWIRE13 wwl13 0 cparasitic c=8f
XWWL14 row14 wwl_en wwl14 vdd vww 0 wwl_driver
XGATE14 0 wwl14 0 0 sg13_hv_nmos w=4.8u l=1.0u $ the 16 gates of 0.3 by 1.0 um as one device
XWIRE14 wwl14 0 cparasitic c=8f
XWWL15 row15 wwl_en wwl15 vdd vww 0 wwl_driver
XGATE15 0 wwl15 0 0 sg13_hv_nmos w=4.8u l=1.0u $ the 16 gates of 0.3 by 1.0 um as one device
XWIRE15 wwl15 0 cparasitic c=8f

.include ../spice/timing_gen.spice

.control
save v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15) v(xtg.rwwl) v(vdd) v(vww) v(wwl_en) v(xwwl0.hold_top) v(xwwl0.up_top)

* VWW first, then VDD
tran 20n 6u 0 20n
let wwl_max_vww_first_v = vecmax(v(xtg.rwwl))
let level = vecmax(v(wwl0))
if level > wwl_max_vww_first_v
  let wwl_max_vww_first_v = level
end
let level = vecmax(v(wwl1))
if level > wwl_max_vww_first_v
  let wwl_max_vww_first_v = level
end
let level = vecmax(v(wwl2))
if level > wwl_max_vww_first_v
  let wwl_max_vww_first_v = level
end
let level = vecmax(v(wwl3))
if level > wwl_max_vww_first_v
  let wwl_max_vww_first_v = level
end
let level = vecmax(v(wwl4))
if level > wwl_max_vww_first_v
  let wwl_max_vww_first_v = level
end
let level = vecmax(v(wwl5))
if level > wwl_max_vww_first_v
  let wwl_max_vww_first_v = level
end
let level = vecmax(v(wwl6))
if level > wwl_max_vww_first_v
  let wwl_max_vww_first_v = level
end
let level = vecmax(v(wwl7))
if level > wwl_max_vww_first_v
  let wwl_max_vww_first_v = level
end
let level = vecmax(v(wwl8))
if level > wwl_max_vww_first_v
  let wwl_max_vww_first_v = level
end
let level = vecmax(v(wwl9))
if level > wwl_max_vww_first_v
  let wwl_max_vww_first_v = level
end
let level = vecmax(v(wwl10))
if level > wwl_max_vww_first_v
  let wwl_max_vww_first_v = level
end
let level = vecmax(v(wwl11))
if level > wwl_max_vww_first_v
  let wwl_max_vww_first_v = level
end
let level = vecmax(v(wwl12))
if level > wwl_max_vww_first_v
  let wwl_max_vww_first_v = level
end
let level = vecmax(v(wwl13))
if level > wwl_max_vww_first_v
  let wwl_max_vww_first_v = level
end
let level = vecmax(v(wwl14))
if level > wwl_max_vww_first_v
  let wwl_max_vww_first_v = level
end
let level = vecmax(v(wwl15))
if level > wwl_max_vww_first_v
  let wwl_max_vww_first_v = level
end
let rwwl_max_vww_first_v = vecmax(v(xtg.rwwl))
let up_top_min_vww_first_v = vecmin(v(xwwl0.up_top))
echo "wwl_max_vww_first_v = $&wwl_max_vww_first_v"
echo "rwwl_max_vww_first_v = $&rwwl_max_vww_first_v"
wrdata vww_first.txt v(vdd) v(vww) v(wwl0) v(xtg.rwwl) v(wwl_en) v(xwwl0.up_top) v(xwwl0.hold_top)

* VDD first, then VWW
alter @vdd[pwl] = [ 0 0 1u 0 3u $&supply_vdd 6u $&supply_vdd ]
alter @vww[pwl] = [ 0 0 3u 0 5u $&supply_vww 6u $&supply_vww ]
tran 20n 6u 0 20n
let wwl_max_vdd_first_v = vecmax(v(xtg.rwwl))
let level = vecmax(v(wwl0))
if level > wwl_max_vdd_first_v
  let wwl_max_vdd_first_v = level
end
let level = vecmax(v(wwl1))
if level > wwl_max_vdd_first_v
  let wwl_max_vdd_first_v = level
end
let level = vecmax(v(wwl2))
if level > wwl_max_vdd_first_v
  let wwl_max_vdd_first_v = level
end
let level = vecmax(v(wwl3))
if level > wwl_max_vdd_first_v
  let wwl_max_vdd_first_v = level
end
let level = vecmax(v(wwl4))
if level > wwl_max_vdd_first_v
  let wwl_max_vdd_first_v = level
end
let level = vecmax(v(wwl5))
if level > wwl_max_vdd_first_v
  let wwl_max_vdd_first_v = level
end
let level = vecmax(v(wwl6))
if level > wwl_max_vdd_first_v
  let wwl_max_vdd_first_v = level
end
let level = vecmax(v(wwl7))
if level > wwl_max_vdd_first_v
  let wwl_max_vdd_first_v = level
end
let level = vecmax(v(wwl8))
if level > wwl_max_vdd_first_v
  let wwl_max_vdd_first_v = level
end
let level = vecmax(v(wwl9))
if level > wwl_max_vdd_first_v
  let wwl_max_vdd_first_v = level
end
let level = vecmax(v(wwl10))
if level > wwl_max_vdd_first_v
  let wwl_max_vdd_first_v = level
end
let level = vecmax(v(wwl11))
if level > wwl_max_vdd_first_v
  let wwl_max_vdd_first_v = level
end
let level = vecmax(v(wwl12))
if level > wwl_max_vdd_first_v
  let wwl_max_vdd_first_v = level
end
let level = vecmax(v(wwl13))
if level > wwl_max_vdd_first_v
  let wwl_max_vdd_first_v = level
end
let level = vecmax(v(wwl14))
if level > wwl_max_vdd_first_v
  let wwl_max_vdd_first_v = level
end
let level = vecmax(v(wwl15))
if level > wwl_max_vdd_first_v
  let wwl_max_vdd_first_v = level
end
let rwwl_max_vdd_first_v = vecmax(v(xtg.rwwl))
echo "wwl_max_vdd_first_v = $&wwl_max_vdd_first_v"
echo "rwwl_max_vdd_first_v = $&rwwl_max_vdd_first_v"
wrdata vdd_first.txt v(vdd) v(vww) v(wwl0) v(xtg.rwwl) v(wwl_en) v(xwwl0.up_top) v(xwwl0.hold_top)

let wwl_max_v = tran1.wwl_max_vww_first_v
if wwl_max_vdd_first_v > wwl_max_v
  let wwl_max_v = wwl_max_vdd_first_v
end
echo "wwl_max_v = $&wwl_max_v"
.endc
.end
