HILGEM read access, one column with a full row of read devices and its timing generator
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
* the other 15 columns of row 0, each a stored 0 drawing read current from rwl0
xrow1 0 0 rwl0 rbl1 vdd 0 gc_cell
xrow2 0 0 rwl0 rbl2 vdd 0 gc_cell
xrow3 0 0 rwl0 rbl3 vdd 0 gc_cell
xrow4 0 0 rwl0 rbl4 vdd 0 gc_cell
xrow5 0 0 rwl0 rbl5 vdd 0 gc_cell
xrow6 0 0 rwl0 rbl6 vdd 0 gc_cell
xrow7 0 0 rwl0 rbl7 vdd 0 gc_cell
xrow8 0 0 rwl0 rbl8 vdd 0 gc_cell
xrow9 0 0 rwl0 rbl9 vdd 0 gc_cell
xrow10 0 0 rwl0 rbl10 vdd 0 gc_cell
xrow11 0 0 rwl0 rbl11 vdd 0 gc_cell
xrow12 0 0 rwl0 rbl12 vdd 0 gc_cell
xrow13 0 0 rwl0 rbl13 vdd 0 gc_cell
xrow14 0 0 rwl0 rbl14 vdd 0 gc_cell
xrow15 0 0 rwl0 rbl15 vdd 0 gc_cell
* their bitlines, without predischarge, as a lumped 30 fF each
xbl1 rbl1 0 cparasitic c=30f
xbl2 rbl2 0 cparasitic c=30f
xbl3 rbl3 0 cparasitic c=30f
xbl4 rbl4 0 cparasitic c=30f
xbl5 rbl5 0 cparasitic c=30f
xbl6 rbl6 0 cparasitic c=30f
xbl7 rbl7 0 cparasitic c=30f
xbl8 rbl8 0 cparasitic c=30f
xbl9 rbl9 0 cparasitic c=30f
xbl10 rbl10 0 cparasitic c=30f
xbl11 rbl11 0 cparasitic c=30f
xbl12 rbl12 0 cparasitic c=30f
xbl13 rbl13 0 cparasitic c=30f
xbl14 rbl14 0 cparasitic c=30f
xbl15 rbl15 0 cparasitic c=30f

.include column_rig.spice
.include ../spice/gc_column.spice
.include ../spice/timing_gen.spice
.include ../spice/wwl_driver.spice
.include ../spice/rwl_driver.spice
.include ../spice/gc_cell.spice

.csparam supply={vdd}

.control
let slot = 60n

* write row 0 with a 0 and row 1 with a 1, read 1, 0, 1 so that q changes at each read, then refresh row 1
let slots = 6
let slot_time = vector(slots)*slot + 100n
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
let slot_sel1[4] = supply
let slot_rd[4] = supply
let slot_sel1[5] = supply
let slot_rd[5] = supply
let slot_wr[5] = supply
let slot_d[5] = supply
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

let stop = slot_time[slots - 1] + slot
tran 10p $&stop 0 1n

* read word line at half swing to q at half swing
let half = 0.5*supply
let read0 = slot_time[3]
let read1 = slot_time[4]
meas tran rwl0_rise when v(rwl0)=half rise=1 from=read0
meas tran q_fall when v(q)=half fall=1 from=read0
meas tran rwl1_rise when v(xrig.rwl1)=half rise=1 from=read1
meas tran q_rise when v(q)=half rise=1 from=read1
let access0_ns = (q_fall - rwl0_rise)*1e9
let access1_ns = (q_rise - rwl1_rise)*1e9
let t_access_ns = access0_ns
if access1_ns > access0_ns
  let t_access_ns = access1_ns
end
echo "access0_ns = $&access0_ns"
echo "access1_ns = $&access1_ns"
echo "t_access_ns = $&t_access_ns"

* read word line droop under 16 read currents
meas tran rwl0_at_sense find v(rwl0) when v(xrig.sae)=half rise=1 from=read0
let droop_mv = (supply - rwl0_at_sense)*1000
echo "droop_mv = $&droop_mv"

* replica: read word line enable to the replica crossing and to sense enable
meas tran enable_rise when v(xrig.rwl_en)=half rise=1 from=read0
meas tran replica_cross when v(xrig.xtg.rrbl)=half rise=1 from=read0
meas tran sense_rise when v(xrig.sae)=half rise=1 from=read0
let replica_ns = (replica_cross - enable_rise)*1e9
let sae_delay_ns = (sense_rise - enable_rise)*1e9
echo "replica_ns = $&replica_ns"
echo "sae_delay_ns = $&sae_delay_ns"

* write bitline release after the word line of a written 1 is below 0.5 V
let write1 = slot_time[1]
meas tran word_low when v(xrig.wwl1)=0.5 fall=1 from=write1
meas tran bitline_release when v(xrig.xcol.wbl)=0.9*supply fall=1 from=write1
let write_release_ns = (bitline_release - word_low)*1e9
echo "write_release_ns = $&write_release_ns"

* refresh cycle, go to done
let refresh = slot_time[5]
meas tran go_rise when v(xrig.go)=half rise=1 from=refresh
meas tran done_rise when v(done)=half rise=1 from=refresh
let cycle_ns = (done_rise - go_rise)*1e9
echo "cycle_ns = $&cycle_ns"
.endc
.end
