.save v(rwl0) v(vdd) v(vww) v(xrig.pre) v(xrig.rwl1) v(xrig.sel0_b)
.save v(xrig.sel1_b) v(xrig.wwl0) v(xrig.wwl1) v(xrig.wwl_en) v(xrig.xcol.rbl) v(xrig.xcol.wbl)
.save v(xrig.xcol.xc0.sn) v(xrig.xcol.xc1.sn) v(xrig.xcol.xc10.sn) v(xrig.xcol.xc11.sn) v(xrig.xcol.xc12.sn) v(xrig.xcol.xc13.sn)
.save v(xrig.xcol.xc14.sn) v(xrig.xcol.xc15.sn) v(xrig.xcol.xc2.sn) v(xrig.xcol.xc3.sn) v(xrig.xcol.xc4.sn) v(xrig.xcol.xc5.sn)
.save v(xrig.xcol.xc6.sn) v(xrig.xcol.xc7.sn) v(xrig.xcol.xc8.sn) v(xrig.xcol.xc9.sn) v(xrig.xcol.xsa.source_p) v(xrig.xcol.xwd.data_n)
.save v(xrig.xrwl0.select_n) v(xrig.xrwl1.select_n) v(xrig.xtg.hit_n) v(xrig.xtg.rrbl) v(xrig.xtg.rrwl) v(xrig.xtg.rwwl)
.save v(xrig.xtg.wlow) v(xrig.xtg.xblow.net1) v(xrig.xtg.xrwld.select_n) v(xrig.xtg.xwwld.drop) v(xrig.xtg.xwwld.gate_foot) v(xrig.xtg.xwwld.gate_mid)
.save v(xrig.xtg.xwwld.gate_up) v(xrig.xtg.xwwld.hold_foot) v(xrig.xtg.xwwld.hold_mid) v(xrig.xtg.xwwld.hold_top) v(xrig.xtg.xwwld.pull) v(xrig.xtg.xwwld.select)
.save v(xrig.xtg.xwwld.select_n) v(xrig.xtg.xwwld.stack) v(xrig.xtg.xwwld.up_foot) v(xrig.xtg.xwwld.up_mid) v(xrig.xtg.xwwld.up_top) v(xrig.xwwl0.drop)
.save v(xrig.xwwl0.gate_foot) v(xrig.xwwl0.gate_mid) v(xrig.xwwl0.gate_up) v(xrig.xwwl0.hold_foot) v(xrig.xwwl0.hold_mid) v(xrig.xwwl0.hold_top)
.save v(xrig.xwwl0.pull) v(xrig.xwwl0.select) v(xrig.xwwl0.select_n) v(xrig.xwwl0.stack) v(xrig.xwwl0.up_foot) v(xrig.xwwl0.up_mid)
.save v(xrig.xwwl0.up_top) v(xrig.xwwl1.drop) v(xrig.xwwl1.gate_foot) v(xrig.xwwl1.gate_mid) v(xrig.xwwl1.gate_up) v(xrig.xwwl1.hold_foot)
.save v(xrig.xwwl1.hold_mid) v(xrig.xwwl1.hold_top) v(xrig.xwwl1.pull) v(xrig.xwwl1.select) v(xrig.xwwl1.select_n) v(xrig.xwwl1.stack)
.save v(xrig.xwwl1.up_foot) v(xrig.xwwl1.up_mid) v(xrig.xwwl1.up_top)
