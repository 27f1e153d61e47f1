HILGEM read margin 40 us after a write, one column with its timing generator
.param vdd=1.2 vww=3.3
* trtol 1 puts the steps under truncation-error control; at the default 7 the margins moved by up
* to 170 mV with the maximum step (doc/notes on the column benches' step control)
.option abstol=1e-15 gmin=1e-15 reltol=3e-3 trtol=1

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
.param hold=40u slot=20n go_lead=1n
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

* Slot 0 writes a 0 to row 0 and slot 1 a 1 to row 1, then the column holds. The write of the 1
* disturbs the 0 through the write bitline, which then holds VDD through the hold
* (doc/notes/zero-level.md). The reads are transients of their own that start from the storage
* nodes held at their levels at the end of the hold. A read after a stop and resume lost its
* breakpoints in some samples (doc/notes on the margin search's stop), and a read from a held state
* needs none.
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

let sn0_mv = held[0]*1000
let sn1_mv = held[1]*1000
let rbl0_mv = guess[0]*1000
let rbl1_mv = guess[1]*1000
let reads_total = reads_made[0] + reads_made[1]
echo "sn0_mv = $&sn0_mv"
echo "sn1_mv = $&sn1_mv"
echo "rbl0_mv = $&rbl0_mv"
echo "rbl1_mv = $&rbl1_mv"
echo "reads_made = $&reads_total"
echo "transient_reruns = $&reruns"
.endc
.end
