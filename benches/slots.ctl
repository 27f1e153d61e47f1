* slot scheduler for the column rig, included inside a .control block
* needs slot_time, slot_sel0, slot_sel1, slot_rd, slot_wr, slot_d, slot_step (one entry a slot),
* slots, supply, go_delay, go_width, fine_step, fine_span, grid_step and grid_span; the grid is
* not rebuilt once slot_grid_fixed is set; may run again at a stop

* levels change at the start of a slot with 100 ps edges
foreach signal sel0 sel1 rd wr d step
  let levels = slot_$signal
  let wave = vector(4*slots + 2)*0
  let index = 0
  while index lt slots
    let wave[2 + 4*index] = slot_time[index]
    let previous = 0
    if index gt 0
      let previous = levels[index - 1]
    end
    let wave[3 + 4*index] = previous
    let wave[4 + 4*index] = slot_time[index] + 100p
    let wave[5 + 4*index] = levels[index]
    let index = index + 1
  end
  alter @v{$signal}[pwl] = wave
end

* one go pulse a slot
let wave = vector(8*slots + 2)*0
let index = 0
while index lt slots
  let rise = slot_time[index] + go_delay
  let wave[2 + 8*index] = rise
  let wave[4 + 8*index] = rise + 100p
  let wave[5 + 8*index] = supply
  let wave[6 + 8*index] = rise + go_width
  let wave[7 + 8*index] = supply
  let wave[8 + 8*index] = rise + go_width + 100p
  let index = index + 1
end
alter @vgo[pwl] = wave

* a bench that sets slot_grid_fixed keeps the grid built at an earlier run, and one that sets
* slot_no_grid holds its step short by tmax instead
if $?slot_grid_fixed
else
if $?slot_no_grid
  alter @vgrid[pwl] = [ 0 0 1n 0 ]
else
  * The grid source's corners are breakpoints through each cycle, every fine_step for fine_span from
  * the go rise and every grid_step after it. Without them the step control can take one long step
  * from a quiet stretch into a switching edge, and ngspice aborts with 'timestep too small'.
  let fine = floor(fine_span/fine_step)
  let corners = fine + floor((grid_span - fine_span)/grid_step)
  let wave = vector(2*slots*corners + 2)*0
  let index = 0
  while index lt slots
    let corner = 0
    while corner lt corners
      let point = 2 + 2*(index*corners + corner)
      let offset = corner*fine_step
      if corner ge fine
        let offset = fine_span + (corner - fine)*grid_step
      end
      let wave[point] = slot_time[index] + go_delay + offset
      let wave[point + 1] = corner - 2*floor(corner/2)
      let corner = corner + 1
    end
    let index = index + 1
  end
  alter @vgrid[pwl] = wave
end
end
