* a transient of the column benches to tran_stop with steps of at most tran_step, included inside
* a .control block; leaves its plot current. A run that stops short with 'timestep too small' is run
* again with a quarter of the step, and the rerun is counted in reruns; a second stop ends the
* bench, since a hold or read that stopped short would give its figure at the wrong time. The
* sign-off takes no figure from a run whose log holds such a stop, so the rerun only lets the deck
* end. Through a read's edges a 0.5 ns limit, and once 0.2 ns, let one step run into the replica's
* switching, where ngspice found no solution at any step (doc/notes on the column benches' step
* control).
tran 10p $&tran_stop 0 $&tran_step
set checked_plot = $curplot
set tran_reached = 0
if length(time) gt 2
  let reached = time[length(time) - 1]
  set tran_reached = "$&reached"
end

* the end is taken as reached within half a step, since a long run ends a little short of it
setplot const
let reached = $tran_reached
if reached lt tran_stop - tran_step/2
  let short_step = tran_step/4
  echo "note: a transient stopped at $&reached s of $&tran_stop s; run again with $&short_step s steps"
  let reruns = reruns + 1
  destroy $checked_plot
  tran 10p $&tran_stop 0 $&short_step
  set checked_plot = $curplot
  set tran_reached = 0
  if length(time) gt 2
    let reached = time[length(time) - 1]
    set tran_reached = "$&reached"
  end
  setplot const
  let reached = $tran_reached
  if reached lt tran_stop - short_step/2
    echo "error: the transient stopped at $&reached s again with $&short_step s steps"
    quit 1
  end
end
setplot $checked_plot
