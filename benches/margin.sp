HILGEM read margin 40 us after a write, one column with its timing generator
.param vdd=1.2 vww=3.3
* reltol above 5e-4 stops at 'timestep too small' during the supply ramp
.option abstol=1e-15 gmin=1e-15 reltol=5e-4

* supplies ramp up from zero, so the operating point is the trivial one at power-off
vdd vdd 0 pwl(0 0 10n 0 30n {vdd})
vww vww 0 pwl(0 0 10n 0 30n {vww})
* the macro's 1 kohm vref source seen by one column's 1/16 share of the decoupling
vref refsrc step 0.3
vstep step 0 pwl(0 0 1n 0)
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
xlr0 rwl0 0 cparasitic c=20f

.include column_rig.spice
.include ../spice/gc_column.spice
.include ../spice/timing_gen.spice

.csparam supply={vdd}

.control
let slot = 60n
let hold = 40u

* row 0 holds a 0 and row 1 a 1, each read again with vref stepped toward its failure
compose offsets values 0 0.06 0.08 0.1 0.14 0.2
let steps = length(offsets)
let slots = 2 + 2*steps
let slot_time = vector(slots)
let slot_sel0 = vector(slots)*0
let slot_sel1 = vector(slots)*0
let slot_rd = vector(slots)*0
let slot_wr = vector(slots)*0
let slot_d = vector(slots)*0
let slot_step = vector(slots)*0
let stored = vector(slots)*0
let slot_time[0] = 100n
let slot_sel0[0] = supply
let slot_wr[0] = supply
let slot_time[1] = 100n + slot
let slot_sel1[1] = supply
let slot_wr[1] = supply
let slot_d[1] = supply
let index = 0
while index < steps
  let zero = 2 + 2*index
  let one = zero + 1
  let slot_time[zero] = slot_time[1] + hold + 2*index*slot
  let slot_time[one] = slot_time[zero] + slot
  let slot_sel0[zero] = supply
  let slot_sel1[one] = supply
  let slot_rd[zero] = supply
  let slot_rd[one] = supply
  let slot_step[zero] = offsets[index]
  let slot_step[one] = -offsets[index]
  let stored[one] = 1
  let index = index + 1
end

* every level starts at 0 and changes at the start of a slot with 100 ps edges; start rises 25 ns in
foreach signal sel0 sel1 rd wr d step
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

* holds need no fine step: the sources' corners and the error control set it around edges
let stop = slot_time[slots - 1] + slot
tran 10p $&stop 0 0.5u

* each read's data 30 ns after start, with the programmed vref
echo "stored vref q" > reads.txt
let index = 2
while index < slots
  let at_time = slot_time[index] + 55n
  let q_read = -1000
  meas tran q_read find v(q) at=at_time
  if q_read < -999
    echo "no read at $&at_time s" > reads.txt
    quit 1
  end
  let bit = stored[index]
  let level = 0.3 + slot_step[index]
  echo "$&bit $&level $&q_read" >> reads.txt
  let index = index + 1
end

* bitline at the sense instant, nominal vref
let read0_start = slot_time[2]
let read1_start = slot_time[3]
meas tran sense0 when v(xrig.sae)=0.5*supply rise=1 from=read0_start
meas tran sense1 when v(xrig.sae)=0.5*supply rise=1 from=read1_start
meas tran rbl0 find v(xrig.xcol.rbl) at=sense0
meas tran rbl1 find v(xrig.xcol.rbl) at=sense1
let rbl0_mv = rbl0*1000
let rbl1_mv = rbl1*1000
echo "rbl0_mv = $&rbl0_mv"
echo "rbl1_mv = $&rbl1_mv"
.endc
.end
