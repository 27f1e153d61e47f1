HILGEM sense window, reads with the bitline 40 mV either side of vref at the sense instant
.param vdd=1.2 vww=3.3
.option abstol=1e-15 gmin=1e-15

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
let slot = 50n
let go_delay = 20n
let go_width = 25n
let fine_step = 0.2n
let fine_span = 8n
let grid_step = 0.5n
let grid_span = 25n
let nominal = 0.3
let window = 40m
let half = 0.5*supply

* write a 0 to row 0 and a 1 to row 1, read both at nominal vref, then each with vref 40 mV
* above and below the bitline level that its nominal read had at the sense instant
let slots = 8
let slot_time = vector(slots)*slot + 5n
let slot_sel0 = vector(slots)*0
let slot_sel1 = vector(slots)*0
let slot_rd = vector(slots)*0 + supply
let slot_wr = vector(slots)*0
let slot_d = vector(slots)*0
let slot_step = vector(slots)*0
let slot_rd[0] = 0
let slot_sel0[0] = supply
let slot_wr[0] = supply
let slot_rd[1] = 0
let slot_sel1[1] = supply
let slot_wr[1] = supply
let slot_d[1] = supply
let slot_sel0[2] = supply
let slot_sel1[3] = supply
let slot_sel0[4] = supply
let slot_sel0[5] = supply
let slot_sel1[6] = supply
let slot_sel1[7] = supply
.include slots.ctl

let stop_at = slot_time[4] - 1n
stop when time = $&stop_at
let tstop = slot_time[slots - 1] + slot
tran 10p $&tstop 0 1u

let read0 = slot_time[2]
let read1 = slot_time[3]
meas tran sense0 when v(xrig.sae)=half rise=1 from=$&read0
meas tran sense1 when v(xrig.sae)=half rise=1 from=$&read1
meas tran rbl0 find v(xrig.xcol.rbl) at=$&sense0
meas tran rbl1 find v(xrig.xcol.rbl) at=$&sense1
let slot_step[4] = rbl0 - window - nominal
let slot_step[5] = rbl0 + window - nominal
let slot_step[6] = rbl1 - window - nominal
let slot_step[7] = rbl1 + window - nominal
.include slots.ctl
resume

* each decision against the sign of rbl - vref at its own sense instant
let wrong = 0
let closest = 1
let index = 4
while index lt slots
  let begin = slot_time[index]
  let sense = -1
  meas tran sense when v(xrig.sae)=half rise=1 from=$&begin
  if sense lt begin
    echo "error: no sense enable in the read at $&begin s"
    quit 1
  end
  let settled = begin + go_delay + go_width - 1n
  let q_read = -1
  let rbl = -1
  let level = -1
  meas tran q_read find v(q) at=$&settled
  meas tran rbl find v(xrig.xcol.rbl) at=$&sense
  meas tran level find v(vref) at=$&sense
  let high = rbl gt level
  let bit = q_read gt half
  echo "read at $&begin s: rbl $&rbl V, vref $&level V, q $&q_read V"
  if bit = high
    let wrong = wrong + 1
  end
  if abs(rbl - level) lt closest
    let closest = abs(rbl - level)
  end
  let index = index + 1
end
let window_mv = closest*1000
let rbl0_mv = rbl0*1000
let rbl1_mv = rbl1*1000
echo "rbl0_mv = $&rbl0_mv"
echo "rbl1_mv = $&rbl1_mv"
echo "window_mv = $&window_mv"
echo "wrong_decisions = $&wrong"
.endc
.end
