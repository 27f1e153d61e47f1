# Write pulse shorter than the word line's rise

With the wwl_driver in place the first timing generator's write pulse, five delay stages after the
write start, was about 2 ns long at the typical corner, while the level shifter takes 2 to 3 ns from
its enable to the word line's rise. WEN also fell about 6 ns after the replica word line had fallen.

## Cause

The pulse was a fixed delay from its own start, blind to the slow level shifter, and the replica
word line's detector had a 0.3 by 2 um pull-up that charged its output slowly.

## Fix

The pulse now ends four delay stages after the replica word line has risen through the write
device's threshold, held by a latch until GO falls, and the detector's pull-up is 0.5 by 0.5 um. At
the slow corner the refresh cycle is 16.6 ns and the write bitline is released 2.5 ns after the word
line is below 0.5 V (access bench).
