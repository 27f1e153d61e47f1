* a transient of the column benches to tran_stop with steps of at most tran_step, included inside
* a .control block. A run that stops short with 'timestep too small' is run again with a quarter of
* the step, and the rerun is counted in reruns; a second stop ends the bench. Through a read's edges
* a 0.5 ns limit let one step run into the replica's switching, where ngspice found no solution at
* any step (doc/notes on the column benches' step control).
tran 10p $&tran_stop 0 $&tran_step
let reached = 0
if length(time) gt 2
  let reached = time[length(time) - 1]
end
if reached lt tran_stop - 1p
  let short_step = tran_step/4
  echo "note: a transient stopped at $&reached s of $&tran_stop s; run again with $&short_step s steps"
  set short_plot = $curplot
  setplot const
  destroy $short_plot
  let reruns = reruns + 1
  tran 10p $&tran_stop 0 $&short_step
  let reached = 0
  if length(time) gt 2
    let reached = time[length(time) - 1]
  end
  if reached lt tran_stop - 1p
    echo "error: the transient stopped at $&reached s again with $&short_step s steps"
    quit 1
  end
end
