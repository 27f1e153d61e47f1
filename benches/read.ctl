* one read of the column rig from a held state, included inside a .control block
* needs the held state from held.ctl, read_row, read_level, supply, half, go_delay, read_span
* and active_step, and reruns for checked_tran.ctl; leaves q_read, rbl and decided in the const plot

* The storage nodes start from the held levels that held.ctl set. A read runs at the default
* abstol and gmin; at 1e-15 the step control stalled on a read's edges (doc/notes on the column
* benches' step control).
option abstol=1e-12 gmin=1e-12
alter vref dc = $&read_level

* one slot, the row and rd rise at 0.2 ns and go follows; ngspice cannot index a vector of one
let slots = 1
let slot_time = vector(2)*0 + 0.2n
let slot_sel0 = vector(2)*0
let slot_sel1 = vector(2)*0
if read_row = 0
  let slot_sel0[0] = supply
else
  let slot_sel1[0] = supply
end
let slot_rd = vector(2)*0 + supply
let slot_wr = vector(2)*0
let slot_d = vector(2)*0
let slot_step = vector(2)*0
let go_width = read_span + 1n
set slot_no_grid
.include slots.ctl
unset slot_no_grid

* The run ends once the latch has decided, with go still high.
let read_stop = slot_time[0] + go_delay + read_span
let tran_stop = read_stop
let tran_step = active_step
.include checked_tran.ctl
set read_plot = $curplot
let settled = read_stop - 0.2n
let sense = -1
let done_at = -1
meas tran sense when v(xrig.sae)=$&half rise=1
meas tran done_at when v(done)=$&half rise=1
if sense lt 0
  echo "error: no sense enable in the read of row $&read_row at vref $&read_level V"
  quit 1
end
if done_at lt 0
  echo "error: no done by $&settled s in the read of row $&read_row at vref $&read_level V"
  quit 1
end
let q_read = -1
let out_p = -1
let out_n = -1
let rbl = -1
meas tran q_read find v(q) at=$&settled
meas tran out_p find v(xrig.xcol.xsa_out_p) at=$&settled
meas tran out_n find v(xrig.xcol.xsa_out_n) at=$&settled
meas tran rbl find v(xrig.xcol.rbl) at=$&sense
if abs(out_p - out_n) lt half
  echo "error: the latch had not decided at $&settled s in the read of row $&read_row"
  quit 1
end
if abs(q_read - half) lt 0.4*supply
  echo "error: q at $&q_read V had not settled at $&settled s in the read of row $&read_row"
  quit 1
end

* results to const, the read's plot is dropped
set read_q = "$&q_read"
set read_rbl = "$&rbl"
setplot const
destroy $read_plot
let q_read = $read_q
let rbl = $read_rbl
let decided = q_read gt half
