HILGEM device stress: one column with its timing generator writes a 0 and a 1 and reads both
.param vdd=1.2 vww=3.3
.option abstol=1e-15 gmin=1e-15 reltol=5e-4

vdd vdd 0 pwl(0 0 10n 0 30n {vdd})
vww vww 0 pwl(0 0 10n 0 30n {vww})
vref refsrc 0 pwl(0 0 10n 0 30n 0.3)
rref refsrc vref 16k

* schedule sources, rewritten by the control block
vrstn rstn 0 pwl(0 0 60n 0 60.1n {vdd})
vstart start 0 pwl(0 0 1n 0)
vrd rd 0 pwl(0 0 1n 0)
vwr wr 0 pwl(0 0 1n 0)
vd d 0 pwl(0 0 1n 0)
vsel0 sel0 0 pwl(0 0 1n 0)
vsel1 sel1 0 pwl(0 0 1n 0)
xrig start rd wr d sel0 sel1 q done rwl0 vref vdd vww 0 rstn column_rig

* breakpoints through each active cycle keep the step control from striding into an edge
vgrid grid 0 pwl(0 0)
rgrid grid 0 1g

.include column_rig.spice
.include ../spice/gc_column.spice
.include ../spice/timing_gen.spice
.include stress_save.spice
.save v(q) v(done)

.csparam supply={vdd}

.control
set filetype=binary
let slot = 60n

* write row 0 with a 0 and row 1 with a 1, then read row 1 and row 0
let slots = 4
let slot_time = vector(slots)*slot + 100n
let slot_sel0 = vector(slots)*0
let slot_sel1 = vector(slots)*0
let slot_rd = vector(slots)*0
let slot_wr = vector(slots)*0
let slot_d = vector(slots)*0
let slot_sel0[0] = supply
let slot_wr[0] = supply
let slot_sel1[1] = supply
let slot_wr[1] = supply
let slot_d[1] = supply
let slot_sel1[2] = supply
let slot_rd[2] = supply
let slot_sel0[3] = supply
let slot_rd[3] = supply
foreach signal sel0 sel1 rd wr d
  let levels = slot_$signal
  let wave = vector(4*slots + 2)*0
  let index = 0
  while index < slots
    let wave[2 + 4*index] = slot_time[index]
    let previous = 0
    if index > 0
      let previous = levels[index - 1]
    end
    let wave[3 + 4*index] = previous
    let wave[4 + 4*index] = slot_time[index] + 100p
    let wave[5 + 4*index] = levels[index]
    let index = index + 1
  end
  alter @v{$signal}[pwl] = wave
end
let wave = vector(8*slots + 2)*0
let index = 0
while index < slots
  let wave[2 + 8*index] = slot_time[index] + 25n
  let wave[4 + 8*index] = slot_time[index] + 25.1n
  let wave[5 + 8*index] = supply
  let wave[6 + 8*index] = slot_time[index] + 45n
  let wave[7 + 8*index] = supply
  let wave[8 + 8*index] = slot_time[index] + 45.1n
  let index = index + 1
end
alter @vstart[pwl] = wave

* grid corners every 0.3 ns through the ramp and every 0.2 ns for 22 ns after each start edge
let ramp_points = 100
let cycle_points = 110
let grid = vector(2*(ramp_points + slots*cycle_points))*0
let index = 0
while index < ramp_points
  let grid[2*index] = 0.3n*(index + 1)
  let index = index + 1
end
let slot_index = 0
while slot_index < slots
  let point = 0
  while point < cycle_points
    let grid[2*index] = slot_time[slot_index] + 25n + 0.2n*point
    let index = index + 1
    let point = point + 1
  end
  let slot_index = slot_index + 1
end
alter @vgrid[pwl] = grid

let stop = slot_time[slots - 1] + slot
tran 20p $&stop 0 1n
write stress.raw

* stored levels and read data, so a run that wrote or read nothing is seen
let read1 = slot_time[2] + 55n
meas tran sn0 find v(xrig.xcol.xc0.sn) at=$&stop
meas tran sn1 find v(xrig.xcol.xc1.sn) at=$&stop
meas tran q_row1 find v(q) at=$&read1
meas tran q_row0 find v(q) at=$&stop
.endc
.end
