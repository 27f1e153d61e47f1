HILGEM retention, one column with its timing generator, reads of a held 1 at the margin limit
.param vdd=1.2 vww=3.3
* Picoampere leakage at 85 C, so gmin and abstol sit well below it. At 27 C the storage node's
* decay changes with the time step (doc/notes on retention at 27 C), so this deck runs hot only.
* trtol 1 puts the steps under truncation-error control (doc/notes on the column benches' step
* control).
.option abstol=1e-15 gmin=1e-17 reltol=3e-3 trtol=1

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
* The storage nodes float at DC on femtoamperes of leakage, and the operating point failed with
* ss devices and mismatch. They are held at 0 through it, so every unselected read device conducts
* from a raised bitline, the worst neighbours for a read of a 0.
.include storage_hold.spice
.ic v(q)=0

.include column_rig.spice
.include ../spice/gc_column.spice
.include ../spice/timing_gen.spice

.csparam supply={vdd}

.control
let slot = 20n
let go_delay = 1n
let go_width = 16n
let read_span = 10.5n
let active_step = 0.1n
let nominal = 0.3
let limit = 80m
let first_age = 10.24m
let youngest = 10u
let growth = 4
let widest = 1.2
let oldest = 10
let most = 24
let half = 0.5*supply
let held = vector(16)*0
let reruns = 0
let hold_abstol = 1e-15
let hold_gmin = 1e-17
save v(xrig.xcol.xc0_sn) v(xrig.xcol.xc1_sn) v(xrig.xcol.xc2_sn) v(xrig.xcol.xc3_sn)
+ v(xrig.xcol.xc4_sn) v(xrig.xcol.xc5_sn) v(xrig.xcol.xc6_sn) v(xrig.xcol.xc7_sn)
+ v(xrig.xcol.xc8_sn) v(xrig.xcol.xc9_sn) v(xrig.xcol.xc10_sn) v(xrig.xcol.xc11_sn)
+ v(xrig.xcol.xc12_sn) v(xrig.xcol.xc13_sn) v(xrig.xcol.xc14_sn) v(xrig.xcol.xc15_sn)

* A 1 is written to row 1 and then a 0 to row 0, so that the write bitline holds 0 through the
* hold, the worst case for the 1. Each probe is a hold of its own from the written levels to its
* age, counted from the go of the write of the 1, and then reads from the levels at its end: the
* 1 and the 0 with vref at their margin limits. The first age is near the retention at fast. The
* age grows or shrinks fourfold until the reads change, then the bracket is halved in log age
* with the 0 left unread, since its reads at the outer ages already span the retention.
let slots = 2
let slot_time = vector(slots)*slot + 0.2n
let slot_sel0 = vector(slots)*0
let slot_sel1 = vector(slots)*0
let slot_rd = vector(slots)*0
let slot_wr = vector(slots)*0 + supply
let slot_d = vector(slots)*0
let slot_step = vector(slots)*0
let slot_sel1[0] = supply
let slot_d[0] = supply
let slot_sel0[1] = supply
option abstol=1e-12 gmin=1e-12
set slot_no_grid
.include slots.ctl
unset slot_no_grid
let write_end = slot_time[1] + slot
let write_one = slot_time[0] + go_delay
let tran_stop = write_end
let tran_step = active_step
.include checked_tran.ctl
.include held.ctl
let written = held

* the sources at their last values through every hold
alter @vgo[pwl] = [ 0 0 1n 0 ]
alter @vsel0[pwl] = [ 0 0 1n 0 ]
alter @vsel1[pwl] = [ 0 0 1n 0 ]
alter @vrd[pwl] = [ 0 0 1n 0 ]
alter @vwr[pwl] = [ 0 0 1n 0 ]
alter @vd[pwl] = [ 0 0 1n 0 ]

echo "age stored vref q rbl sn" > probes.txt
save v(q) v(done) v(xrig.sae) v(xrig.xcol.rbl) v(xrig.xcol.xsa_out_p) v(xrig.xcol.xsa_out_n)
+ v(xrig.xcol.xc0_sn) v(xrig.xcol.xc1_sn) v(xrig.xcol.xc2_sn) v(xrig.xcol.xc3_sn)
+ v(xrig.xcol.xc4_sn) v(xrig.xcol.xc5_sn) v(xrig.xcol.xc6_sn) v(xrig.xcol.xc7_sn)
+ v(xrig.xcol.xc8_sn) v(xrig.xcol.xc9_sn) v(xrig.xcol.xc10_sn) v(xrig.xcol.xc11_sn)
+ v(xrig.xcol.xc12_sn) v(xrig.xcol.xc13_sn) v(xrig.xcol.xc14_sn) v(xrig.xcol.xc15_sn)

let age = first_age
let passed = 0
let failed = 0
let probes = 0
let finished = 0
while finished = 0
  * the hold, its step a fiftieth of its span
  let held = written
.include hold_levels.ctl
  let hold_span = write_one + age - write_end - 0.2n - go_delay
  let hold_step = hold_span/50
  option abstol=$&hold_abstol gmin=$&hold_gmin
  let tran_stop = hold_span
  let tran_step = hold_step
.include checked_tran.ctl

  * stored 1 level 40 us after its write, from the first probe
  if probes = 0
    let early = write_one + 40u - write_end
    meas tran sn_early find v(xrig.xcol.xc1_sn) at=$&early
    let sn_early_mv = sn_early*1000
    set sn_40us_mv = "$&sn_early_mv"
  end
.include held.ctl

  * the 1 and, until the age is bracketed, the 0
  let wrong = 0
  let reads = 2
  if passed gt 0
    if failed gt 0
      let reads = 1
    end
  end
  let probe_read = 0
  while probe_read lt reads
    let stored = 1 - probe_read
    let read_row = stored
    let read_level = nominal - limit
    if stored = 0
      let read_level = nominal + limit
    end
.include read.ctl
    let sn = held[stored]
    echo "$&age $&stored $&read_level $&q_read $&rbl $&sn" >> probes.txt
    if decided ne stored
      let wrong = 1
    end
    let probe_read = probe_read + 1
  end
  let probes = probes + 1

  * next age: grow or shrink until the reads change, then halve the bracket in log age
  if wrong = 0
    let passed = age
  else
    let failed = age
  end
  if failed = 0
    let age = growth*age
  else
    if passed = 0
      let age = age/growth
      if age lt youngest
        let finished = 1
      end
    else
      if failed/passed gt widest
        let age = sqrt(passed*failed)
      else
        let finished = 1
      end
    end
  end
  if finished = 0
    if age gt oldest
      echo "error: the margin stays above the limit past $&oldest s"
      quit 1
    end
    if probes ge most
      echo "error: no crossing within $&most probes"
      quit 1
    end
  end
end

echo "sn_40us_mv = $sn_40us_mv"
echo "probes = $&probes"
echo "transient_reruns = $&reruns"
.endc
.end
