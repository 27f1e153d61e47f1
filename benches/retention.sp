HILGEM retention, one column with its timing generator, reads of a held 1 at the margin limit
.param vdd=1.2 vww=3.3
* Femtoampere leakage, so gmin sits well below it. abstol at 1e-18 stopped the first run with too
* many iterations at the first read.
.option abstol=1e-15 gmin=1e-17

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

.include column_rig.spice
.include ../spice/gc_column.spice
.include ../spice/timing_gen.spice

.csparam supply={vdd}

.control
let slot = 50n
let go_delay = 20n
let go_width = 25n
let fine_step = 0.2n
let fine_span = 8n
let grid_step = 0.5n
let grid_span = 25n
let nominal = 0.3
let limit = 80m
let first_age = 40u
let growth = 4
let widest = 1.2
let oldest = 20m
let most = 40
let half = 0.5*supply

* The 1 in row 1 is read with vref at the margin limit at ages growing fourfold until a read
* fails. The bracket is then halved in log age, each time after the 1 is written again, and the 0
* written to row 0 at the start is read once at its own limit at the end.
let slots = most
let slot_time = vector(slots)*slot + 5n
let slot_sel0 = vector(slots)*0
let slot_sel1 = vector(slots)*0
let slot_rd = vector(slots)*0
let slot_wr = vector(slots)*0
let slot_d = vector(slots)*0
let slot_step = vector(slots)*0
let slot_sel0[0] = supply
let slot_wr[0] = supply
let slot_sel1[1] = supply
let slot_wr[1] = supply
let slot_d[1] = supply
.include slots.ctl

echo "age stored vref q rbl" > probes.txt
let written = slot_time[1]
let passed = 0
let failed = 0
let reading_zero = 0
let finished = 0
let current = 1
let stop_at = slot_time[2] - 1n
stop when time = $&stop_at
* only what the reads use is kept, since the control block's vector work grows with what is saved
save v(q) v(vref) v(xrig.sae) v(xrig.xcol.rbl) v(xrig.xcol.xc0_sn) v(xrig.xcol.xc1_sn)
+ v(xrig.xcol.xsa_out_p) v(xrig.xcol.xsa_out_n)
* A maximum step of 1 ms or more fails the first resume after the writes with 'too many
* iterations'. Holds end at 20 ms, 2,000 steps, so a retention of seconds (typical, 27 C) is
* out of reach here and gives no crossing.
tran 10p $&oldest 0 10u

while finished = 0
  let begin = slot_time[current]
  let age = begin - written

  * the read that has just ended
  if slot_rd[current] gt 0
    let stored = 1
    if slot_sel0[current] gt 0
      let stored = 0
    end
    let level = nominal + slot_step[current]
    let sense = -1
    meas tran sense when v(xrig.sae)=half rise=1 from=$&begin
    if sense lt begin
      echo "error: no sense enable in the read at $&begin s"
      quit 1
    end
    let settled = begin + go_delay + go_width - 1n
    let q_read = -1
    let out_p = -1
    let out_n = -1
    let rbl = -1
    meas tran q_read find v(q) at=$&settled
    meas tran out_p find v(xrig.xcol.xsa_out_p) at=$&settled
    meas tran out_n find v(xrig.xcol.xsa_out_n) at=$&settled
    meas tran rbl find v(xrig.xcol.rbl) at=$&sense
    if abs(out_p - out_n) lt half
      echo "error: the latch had not decided at $&settled s"
      quit 1
    end
    if stored = 0
      let age = begin - slot_time[0]
      let finished = 1
    end
    echo "$&age $&stored $&level $&q_read $&rbl" >> probes.txt
    if stored = 0
    else
      if q_read gt half
        let passed = age
      else
        let failed = age
      end
    end
  end

  * next slot: a probe, a write before a refining probe, or the 0
  if finished = 0
    let next = current + 1
    if next ge slots
      echo "error: no crossing within $&most slots"
      quit 1
    end
    let slot_sel0[next] = 0
    let slot_sel1[next] = supply
    let slot_rd[next] = supply
    let slot_wr[next] = 0
    let slot_d[next] = 0
    let slot_step[next] = -limit
    let slot_time[next] = begin + slot
    if slot_wr[current] gt 0
      let slot_time[next] = written + first_age
      if failed gt 0
        let slot_time[next] = written + sqrt(passed*failed)
      end
    else
      if failed = 0
        let slot_time[next] = written + growth*age
        if passed = 0
          let slot_time[next] = written + first_age
        end
      else
        if passed gt 0
          if failed/passed gt widest
            let slot_rd[next] = 0
            let slot_wr[next] = supply
            let slot_d[next] = supply
            let slot_step[next] = 0
          end
        end
        if slot_rd[next] gt 0
          let slot_sel0[next] = supply
          let slot_sel1[next] = 0
          let slot_step[next] = limit
        end
      end
    end
    if slot_time[next] gt oldest - 1u
      echo "error: the margin stays above the limit past $&oldest s"
      quit 1
    end
    let current = next
    if slot_wr[current] gt 0
      let written = slot_time[current]
    end
    let index = next + 1
    while index lt slots
      let slot_time[index] = slot_time[next] + (index - next)*slot
      let index = index + 1
    end
.include slots.ctl
    let stop_at = slot_time[next + 1] - 1n
    stop when time = $&stop_at
    resume
  end
end

* stored 1 level at the end of the first hold
let first_written = slot_time[1]
let early = first_written + first_age
meas tran sn_early find v(xrig.xcol.xc1_sn) at=$&early
let sn_40us_mv = sn_early*1000
echo "sn_40us_mv = $&sn_40us_mv"
.endc
.end
