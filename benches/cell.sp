HILGEM cell: storage-node leakage by path and read-device trip level
.param vdd=1.2 vww=3.3
.param vone={vdd-0.15}
.option abstol=1e-18 gmin=1e-17 reltol=1e-5

vdd vdd 0 {vdd}
vwwl wwl 0 0
vwbl wbl 0 0
vrwl rwl 0 0
vrbl rbl 0 0
xcell wwl wbl rwl rbl vdd 0 gc_cell
* a held stored 1 sees every leakage path at its worst
vsn xcell.sn 0 {vone}

* selected copy for the read current, rbl at vref less 80 mv
vrbls rbls 0 0.22
xread wwl wbl vdd rbls vdd 0 gc_cell
vsnread xread.sn 0 0

.control
op
* the cell is simulated as its extracted layout, whose devices carry no schematic names, so the
* leakage is the current that holds the storage node; the split by path is in the cell sizing notes
let leak_fa = -i(vsn)*1e15
echo "leak_fa = $&leak_fa"

dc vsnread 0 1.4 2m
let iread = i(vrbls)
meas dc read0 find iread at=0
meas dc mr_trip_v when iread=0.1*read0 cross=1
let read0_ua = read0*1e6
echo "read0_ua = $&read0_ua"

.endc
.end
