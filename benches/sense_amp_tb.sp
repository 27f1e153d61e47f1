sense_amp testbench: decision time, kickback on a floating RBL, offset and idle current
.param vdd=1.2 vww=3.3
.include ../spice/sense_amp.spice

* supplies
vdd vdd 0 {vdd}
vsense vdd_sense 0 {vdd}

* enable, decisions at 2, 6, 10, 14 and 18 ns, then held high and held low for the idle current
vsae sae_src 0 pwl(0 0 2n 0 2.1n {vdd} 3.6n {vdd} 3.7n 0 6n 0 6.1n {vdd} 7.6n {vdd} 7.7n 0 10n 0 10.1n {vdd} 11.6n {vdd} 11.7n 0
+ 14n 0 14.1n {vdd} 15.6n {vdd} 15.7n 0 18n 0 18.1n {vdd} 19.6n {vdd} 19.7n 0 22n 0 22.1n {vdd} 40n {vdd} 40.1n 0)
rsae sae_src sae 500

* rbl preset through a transmission gate while SAE is low, then floating on 25 fF
vset set 0 pulse({vdd} 0 1.6n 100p 100p 2.0n 4n)
vsetb set_b 0 pulse(0 {vdd} 1.6n 100p 100p 2.0n 4n)
* the levels allow for the gate's charge injection, so that RBL sits at least 50 mV from VREF
vlevel level 0 pwl(0 0 3.6n 0 3.7n 0.375 7.6n 0.375 7.7n 0.245 11.6n 0.245 11.7n 0.6 15.6n 0.6 15.7n 0)
xpassn rbl set level 0 sg13_lv_nmos w=0.3u l=0.13u
xpassp rbl set_b level vdd sg13_lv_pmos w=0.3u l=0.13u
xrbl rbl 0 cparasitic c=25f

* vref, one column's share of the source impedance and of the mim decoupling
vref vref_src 0 0.3
rref vref_src vref 16k
xdecap vref 0 cap_cmim w=11.2u l=11.2u

xdut rbl vref sae q qb vdd_sense 0 sense_amp
xq q 0 cparasitic c=3f
xqb qb 0 cparasitic c=3f

* offset: a second amplifier, both inputs through 1 kOhm, input ramped 1 mV a cycle
vsae2 sae2_src 0 pulse(0 {vdd} 1n 100p 100p 1.4n 3n)
rsae2 sae2_src sae2 500
vramp ramp 0 pwl(0 0.26 1n 0.26 241n 0.34)
rramp ramp ramp_in 1k
rref2 vref_src vref2 1k
xoffset ramp_in vref2 sae2 q_ramp qb_ramp vdd 0 sense_amp
xqramp q_ramp 0 cparasitic c=3f
xqbramp qb_ramp 0 cparasitic c=3f

.tran 10p 244n

.control
run
let half = v(vdd)[0]/2
let vdd0 = v(vdd)[0]
let out_diff = abs(v(xdut.out_p) - v(xdut.out_n))

* decision time, 50 mV each way
meas tran dv_high find v(rbl) at=5.95n
meas tran dv_low find v(rbl) at=9.95n
meas tran vref_at find v(vref) at=5.95n
meas tran t_high trig v(sae) val=$&half rise=2 targ v(q) val=$&half rise=1 td=6n
meas tran t_low trig v(sae) val=$&half rise=3 targ v(qb) val=$&half rise=1 td=10n
let dv_high_mv = (dv_high - vref_at)*1e3
let dv_low_mv = (dv_low - vref_at)*1e3
let t_decide_ns = max(t_high, t_low)*1e9
print dv_high_mv dv_low_mv t_decide_ns

* decisions, read at the end of each reset phase so that the hold is checked too
meas tran read1 find v(q) at=5.9n
meas tran read2 find v(q) at=9.9n
meas tran read3 find v(q) at=13.9n
meas tran read4 find v(q) at=17.9n
meas tran read5 find v(q) at=21.9n
meas tran readb1 find v(qb) at=5.9n
meas tran readb4 find v(qb) at=17.9n
let decisions_correct = (read1 lt half) + (read2 gt half) + (read3 lt half) + (read4 gt half) + (read5 lt half) + (readb1 gt half) + (readb4 lt half)
print decisions_correct

* kickback before each decision, near VREF and with RBL near the rails
meas tran d1 when out_diff=$&half rise=1 from=2n
meas tran d2 when out_diff=$&half rise=1 from=6n
meas tran d3 when out_diff=$&half rise=1 from=10n
meas tran d4 when out_diff=$&half rise=1 from=14n
meas tran p1 find v(rbl) at=1.98n
meas tran p2 find v(rbl) at=5.98n
meas tran p3 find v(rbl) at=9.98n
meas tran p4 find v(rbl) at=13.98n
meas tran hi1 max v(rbl) from=2n to=$&d1
meas tran hi2 max v(rbl) from=6n to=$&d2
meas tran hi3 max v(rbl) from=10n to=$&d3
meas tran hi4 max v(rbl) from=14n to=$&d4
meas tran lo1 min v(rbl) from=2n to=$&d1
meas tran lo2 min v(rbl) from=6n to=$&d2
meas tran lo3 min v(rbl) from=10n to=$&d3
meas tran lo4 min v(rbl) from=14n to=$&d4
meas tran r2 find v(vref) at=5.98n
meas tran rlo2 min v(vref) from=6n to=$&d2
meas tran rhi2 max v(vref) from=6n to=$&d2
meas tran r3 find v(vref) at=9.98n
meas tran rlo3 min v(vref) from=10n to=$&d3
meas tran rhi3 max v(vref) from=10n to=$&d3
let kick_rbl_mv = max(max(hi2-p2, p2-lo2), max(hi3-p3, p3-lo3))*1e3
let kick_rbl_rail_mv = max(max(hi1-p1, p1-lo1), max(hi4-p4, p4-lo4))*1e3
let kick_vref_mv = max(max(rhi2-r2, r2-rlo2), max(rhi3-r3, r3-rlo3))*1e3
print kick_rbl_mv kick_rbl_rail_mv kick_vref_mv

* idle supply current, settled, with SAE low and with SAE high
meas tran i_low avg i(vsense) from=60n to=70n
meas tran i_high avg i(vsense) from=30n to=40n
let idle_low_na = abs(i_low)*1e9
let idle_high_na = abs(i_high)*1e9
print idle_low_na idle_high_na

* offset from the ramp, input referred
meas tran ramp_at_flip find v(ramp) when v(q_ramp)=$&half rise=1 td=3n
let offset_mv = (ramp_at_flip - 0.3)*1e3
print offset_mv
.endc

.end
