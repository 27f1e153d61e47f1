# Margin search stalled after a resume

In the clean-clone run of commit cf83d68, five of the thirty margin samples at the slow corner
stopped with "no crossing within 20 reads" (samples 6, 15, 21, 23 and 26; the other corners'
samples had all finished when this was seen). The earlier landing lost nine samples at the other
corners the same way.

## Cause

The trip search stops the transient before each read slot with `stop when time = T`, rewrites the
schedule and resumes. A stop on equality needs a time point exactly at T, and after a resume ngspice
dropped that breakpoint in some samples, as it drops breakpoints that lie close behind others. The
run then went on to its end with the schedule of the last stop, in which no row is selected and
VREF stays at 0.3 V: every later read left RBL at VSS and decided 1, and the search never
bracketed the 0. Sample 15 rerun with its waveforms saved showed one stop message, RWL low in every
slot from the fifth and VREF at 0.3 V throughout.

## Fix

The stop is taken at the first time point past T (`stop when time > T`), with the earlier stops
deleted before each new one so that they do not fire again. Sample 15 then made its ten stops and
found both trip points (the 0 trips between 0.447 and 0.467 V). The sense-window bench, which uses the same stop, got the
same change.

## Still open

With the mended stop, `signoff sim signoff/hilgem.toml margin --corner slow` and `--corner sf,fs`
(outside CI, partial when this was written) gave values in every slow sample so far, sample 6
included (162.6 mV), but sf sample 15 now aborts with 'timestep too small' 2.6 ns after a GO rise
late in its search (node xrig.xbgo.net1). Its stop was taken at the first point past the stop
time, so the schedule was rewritten a fraction of a nanosecond before the slot's level changes,
and the breakpoint grid that is rewritten at each stop is no longer protecting that cycle. A search
that does not depend on breakpoints set after a resume (fresh transients for the reads, as in the
retention bench, or a global step limit through the read slots) is the next attempt.

The search has since stopped resuming altogether: every read is a transient of its own from the
storage nodes held at their levels after the hold (note on the column benches' step control), and
the sf sample that aborted after a resume finishes.
