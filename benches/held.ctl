* the 16 storage-node levels at the end of the transient just run, into held, then the
* transient's plot is dropped; included inside a .control block
if length(time) lt 3
  echo "error: the transient before the held state did not run"
  quit 1
end
let last = length(time) - 1
let cell = 0
foreach node xc0_sn xc1_sn xc2_sn xc3_sn xc4_sn xc5_sn xc6_sn xc7_sn xc8_sn xc9_sn xc10_sn xc11_sn xc12_sn xc13_sn xc14_sn xc15_sn
  let held[cell] = v(xrig.xcol.$node)[last]
  let cell = cell + 1
end
set held_plot = $curplot
setplot const
destroy $held_plot

* the next transient starts from these levels
.include hold_levels.ctl
