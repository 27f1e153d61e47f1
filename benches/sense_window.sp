HILGEM sense window: reads 40 mV either side of each trip point decide correctly, one column with its timing generator
.param vdd=1.2 vww=3.3
* steps under truncation-error control (doc/notes on the column benches' step control)
.option abstol=1e-15 gmin=1e-15 trtol=1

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
* vref is set before each read's operating point, so go needs only the select's lead
.param hold=1u slot=20n go_lead=1n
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
.csparam hold={hold}
.csparam slot={slot}
.csparam go_delay={go_lead}

.control
let go_width = 16n
let read_span = 10.5n
let active_step = 0.1n
let resolution = 20m
let nominal = 0.3
let most = 10
let half = 0.5*supply
let held = vector(16)*0
let reruns = 0
let hold_abstol = 1e-15
let hold_gmin = 1e-15
save v(xrig.xcol.xc0_sn) v(xrig.xcol.xc1_sn) v(xrig.xcol.xc2_sn) v(xrig.xcol.xc3_sn)
+ v(xrig.xcol.xc4_sn) v(xrig.xcol.xc5_sn) v(xrig.xcol.xc6_sn) v(xrig.xcol.xc7_sn)
+ v(xrig.xcol.xc8_sn) v(xrig.xcol.xc9_sn) v(xrig.xcol.xc10_sn) v(xrig.xcol.xc11_sn)
+ v(xrig.xcol.xc12_sn) v(xrig.xcol.xc13_sn) v(xrig.xcol.xc14_sn) v(xrig.xcol.xc15_sn)

* a 0 written to row 0 and a 1 to row 1, 1 us of hold, then reads from the held state
let slots = 2
let slot_time = vector(slots)*slot + 0.2n
let slot_sel0 = vector(slots)*0
let slot_sel1 = vector(slots)*0
let slot_rd = vector(slots)*0
let slot_wr = vector(slots)*0 + supply
let slot_d = vector(slots)*0
let slot_step = vector(slots)*0
let slot_sel0[0] = supply
let slot_sel1[1] = supply
let slot_d[1] = supply
.include write_hold.ctl
save v(q) v(done) v(xrig.sae) v(xrig.xcol.rbl) v(xrig.xcol.xsa_out_p) v(xrig.xcol.xsa_out_n)

.include trip_search.ctl

* then four more reads, 40 mV either side of each trip point; the predischarge must not flip a latch
* that an input of that size has not yet resolved
let window = 40m
let trip = (lower + upper)/2
let wrong = 0
let window_read = 0
while window_read lt 4
  let stored = floor(window_read/2)
  let read_row = stored
  let read_level = trip[stored] + window*(1 - 2*(window_read - 2*stored))
.include read.ctl
  let above = read_level gt trip[stored]
  echo "read of row $&read_row: vref $&read_level V, q $&q_read V"
  if decided ne above
    let wrong = wrong + 1
  end
  let window_read = window_read + 1
end
let trip0_mv = trip[0]*1000
let trip1_mv = trip[1]*1000
let margin_mv = min(trip0_mv - 1000*nominal, 1000*nominal - trip1_mv)
echo "trip0_mv = $&trip0_mv"
echo "trip1_mv = $&trip1_mv"
echo "margin_mv = $&margin_mv"
echo "wrong_decisions = $&wrong"
echo "transient_reruns = $&reruns"
.endc
.end
