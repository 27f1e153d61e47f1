* the writes of the slots that the bench has set, then one hold, for the column benches; included
* inside a .control block. Needs what slots.ctl needs and hold, active_step, held, hold_abstol and
* hold_gmin; leaves held at the levels with which a read's go comes hold after the go of the last
* write. The writes run at the default abstol and gmin, the hold at the bench's.
option abstol=1e-12 gmin=1e-12
set slot_no_grid
.include slots.ctl
unset slot_no_grid
let write_end = slot_time[slots - 1] + slot
let tran_stop = write_end
let tran_step = active_step
.include checked_tran.ctl
.include held.ctl

* the hold, a transient of its own from the written levels with every source at its last value
let last_slot = slots - 1
let last_d = slot_d[last_slot]
alter @vgo[pwl] = [ 0 0 1n 0 ]
alter @vsel0[pwl] = [ 0 0 1n 0 ]
alter @vsel1[pwl] = [ 0 0 1n 0 ]
alter @vrd[pwl] = [ 0 0 1n 0 ]
alter @vwr[pwl] = [ 0 0 1n 0 ]
alter @vd[pwl] = [ 0 $&last_d 1n $&last_d ]
let hold_span = slot_time[last_slot] + hold - write_end - 0.2n
let hold_step = hold/50
if hold_step gt 1u
  let hold_step = 1u
end
option abstol=$&hold_abstol gmin=$&hold_gmin
let tran_stop = hold_span
let tran_step = hold_step
.include checked_tran.ctl
.include held.ctl
