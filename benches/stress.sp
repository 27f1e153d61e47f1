HILGEM device stress: one column with its timing generator writes a 0 and a 1 and reads both
.param vdd=1.2 vww=3.3
.option abstol=1e-15 gmin=1e-15 reltol=5e-4

vdd vdd 0 {vdd}
vww vww 0 {vww}
* the macro's 1 kohm vref source seen by one column's 1/16 share of the decoupling
vref refsrc step 0.3
vstep step 0 pwl(0 0 1n 0)
rref refsrc vref 16k

* schedule sources, rewritten by the control block
vgo go 0 pwl(0 0 1n 0)
vrd rd 0 pwl(0 0 1n 0)
vwr wr 0 pwl(0 0 1n 0)
vd d 0 pwl(0 0 1n 0)
vsel0 sel0 0 pwl(0 0 1n 0)
vsel1 sel1 0 pwl(0 0 1n 0)
vgrid grid 0 pwl(0 0 1n 0)
rgrid grid 0 1g
xrig go rd wr d sel0 sel1 q done vref vdd vww 0 column_rig

.include column_rig.spice
.include ../spice/gc_column.spice
.include ../spice/timing_gen.spice

.csparam supply={vdd}

.control
set filetype=binary
let slot = 50n
let go_delay = 20n
let go_width = 25n
let fine_step = 0.2n
let fine_span = 8n
let grid_step = 0.5n
let grid_span = 25n

* write row 0 with a 0 and row 1 with a 1, then read row 1 and row 0; the settled instants that the
* post script judges as static lie 15 ns into each slot and at the end
let slots = 4
let slot_time = vector(slots)*slot + 5n
let slot_sel0 = vector(slots)*0
let slot_sel1 = vector(slots)*0
let slot_rd = vector(slots)*0
let slot_wr = vector(slots)*0
let slot_d = vector(slots)*0
let slot_step = vector(slots)*0
let slot_sel0[0] = supply
let slot_wr[0] = supply
let slot_sel1[1] = supply
let slot_wr[1] = supply
let slot_d[1] = supply
let slot_sel1[2] = supply
let slot_rd[2] = supply
let slot_sel0[3] = supply
let slot_rd[3] = supply
.include slots.ctl

* every node of the rig: the post script finds each device's terminals in the netlist, extracted
* column included
save all
let stop = slot_time[slots - 1] + slot
tran 20p $&stop 0 1n
write stress.raw

* stored levels and read data, so a run that wrote or read nothing is seen
let read1 = slot_time[2] + go_delay + go_width - 1n
meas tran sn0 find v(xrig.xcol.xc0_sn) at=$&stop
meas tran sn1 find v(xrig.xcol.xc1_sn) at=$&stop
meas tran q_row1 find v(q) at=$&read1
meas tran q_row0 find v(q) at=$&stop
.endc
.end
