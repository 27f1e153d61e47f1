* the storage-node sources of storage_hold.spice set to held, for the next transient; included
* inside a .control block
let cell = 0
foreach holder vsn0 vsn1 vsn2 vsn3 vsn4 vsn5 vsn6 vsn7 vsn8 vsn9 vsn10 vsn11 vsn12 vsn13 vsn14 vsn15
  let held_level = held[cell]
  alter $holder dc = $&held_level
  let cell = cell + 1
end
