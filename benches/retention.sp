HILGEM retention, one column with its timing generator, read probes at log-spaced times
.param vdd=1.2 vww=3.3
* reltol above 5e-4 stops at 'timestep too small' during the supply ramp
.option abstol=1e-18 gmin=1e-17 reltol=5e-4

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

* row 1 holds a 1 and row 0 a 0; the 1 is read at each probe with vref stepped toward its failure
compose probes values 40u 1m 4m 10m 20m 40m 80m
compose offsets values 0 0.06 0.08 0.1 0.14 -0.1
let steps = length(offsets)
let slots = 2 + length(probes)*steps
let slot_time = vector(slots)
let slot_sel0 = vector(slots)*0
let slot_sel1 = vector(slots)*0
let slot_rd = vector(slots)*0
let slot_wr = vector(slots)*0
let slot_d = vector(slots)*0
let slot_step = vector(slots)*0
let probe_of = vector(slots)*0
let slot_time[0] = 100n
let slot_sel0[0] = supply
let slot_wr[0] = supply
let slot_time[1] = 100n + slot
let slot_sel1[1] = supply
let slot_wr[1] = supply
let slot_d[1] = supply
let written = slot_time[1] + 45n
let probe = 0
let index = 2
while probe < length(probes)
  let step = 0
  while step < steps
    let slot_time[index] = written + probes[probe] + step*slot
    let slot_sel1[index] = supply
    let slot_rd[index] = supply
    let slot_step[index] = -offsets[step]
    let probe_of[index] = probes[probe]
    let index = index + 1
    let step = step + 1
  end
  let probe = probe + 1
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
tran 10p $&stop 0 50u

* each read's data 30 ns after start, with the programmed vref
echo "time stored vref q" > probes.txt
let index = 2
while index < slots
  let at_time = slot_time[index] + 55n
  let q_read = -1000
  meas tran q_read find v(q) at=at_time
  if q_read < -999
    echo "no read at $&at_time s" > probes.txt
    quit 1
  end
  let level = 0.3 + slot_step[index]
  let probe_time = probe_of[index]
  echo "$&probe_time 1 $&level $&q_read" >> probes.txt
  let index = index + 1
end

* stored 1 level after the write and 10 ms later
let later = written + 10m
meas tran sn_written find v(xrig.xcol.xc1.sn) at=written
meas tran sn_later find v(xrig.xcol.xc1.sn) at=later
let sn_written_mv = sn_written*1000
let sn_10ms_mv = sn_later*1000
echo "sn_written_mv = $&sn_written_mv"
echo "sn_10ms_mv = $&sn_10ms_mv"
.endc
.end
