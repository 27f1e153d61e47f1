HILGEM host access: writes and reads through the synthesised control logic, whole macro on transistors
.param vdd=1.2 vww=3.3

* full supply from the start; reset holds every flop and the operating point every latch
vdd VDD 0 {vdd}
vss VSS 0 0
vww VWW 0 {vww}
vpins VPINS 0 {vdd}

* sense reference through the bench's source impedance
vref refsrc 0 0.3
rref refsrc VREF 1k

* host, CLK at 50 MHz rising at 10 ns and every 20 ns after. Reset ends at the first fall. Each
* access is presented from the fall before its rise and then rests two cycles, so that it is taken
* once even where DONE falls after the next rise: write row 0 with 0x5555 at 110 ns, row 1 with
* 0xAAAA at 170 ns, read row 0 at 230 ns and row 1 at 290 ns. REFCLK stays low, so no refresh starts.
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
vrstn rstn_src 0 pwl(0 0 20n 0 20.1n {vdd})
vce ce_src 0 pwl(0 0 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0 160n 0 160.1n {vdd} 180n {vdd} 180.1n 0
+ 220n 0 220.1n {vdd} 240n {vdd} 240.1n 0 280n 0 280.1n {vdd} 300n {vdd} 300.1n 0)
vwe we_src 0 pwl(0 0 100n 0 100.1n {vdd} 180n {vdd} 180.1n 0)
va0 a0_src 0 pwl(0 0 160n 0 160.1n {vdd} 180n {vdd} 180.1n 0 280n 0 280.1n {vdd} 300n {vdd} 300.1n 0)
veven even_src 0 pwl(0 0 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0)
vodd odd_src 0 pwl(0 0 160n 0 160.1n {vdd} 180n {vdd} 180.1n 0)

* every pin through a kit buffer on the host's own supply
xbclk CLK clk_src VPINS VSS sg13g2_buf_1
xbrstn RST_N rstn_src VPINS VSS sg13g2_buf_1
xbce CE ce_src VPINS VSS sg13g2_buf_1
xbwe WE we_src VPINS VSS sg13g2_buf_1
xba3 A3 VSS VPINS VSS sg13g2_buf_1
xba2 A2 VSS VPINS VSS sg13g2_buf_1
xba1 A1 VSS VPINS VSS sg13g2_buf_1
xba0 A0 a0_src VPINS VSS sg13g2_buf_1
xbrefclk REFCLK VSS VPINS VSS sg13g2_buf_1
xbsleep SLEEP VSS VPINS VSS sg13g2_buf_1
xbd15 D15 odd_src VPINS VSS sg13g2_buf_1
xbd14 D14 even_src VPINS VSS sg13g2_buf_1
xbd13 D13 odd_src VPINS VSS sg13g2_buf_1
xbd12 D12 even_src VPINS VSS sg13g2_buf_1
xbd11 D11 odd_src VPINS VSS sg13g2_buf_1
xbd10 D10 even_src VPINS VSS sg13g2_buf_1
xbd9 D9 odd_src VPINS VSS sg13g2_buf_1
xbd8 D8 even_src VPINS VSS sg13g2_buf_1
xbd7 D7 odd_src VPINS VSS sg13g2_buf_1
xbd6 D6 even_src VPINS VSS sg13g2_buf_1
xbd5 D5 odd_src VPINS VSS sg13g2_buf_1
xbd4 D4 even_src VPINS VSS sg13g2_buf_1
xbd3 D3 odd_src VPINS VSS sg13g2_buf_1
xbd2 D2 even_src VPINS VSS sg13g2_buf_1
xbd1 D1 odd_src VPINS VSS sg13g2_buf_1
xbd0 D0 even_src VPINS VSS sg13g2_buf_1

xmacro CLK RST_N CE WE A3 A2 A1 A0 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 REFCLK SLEEP
+ Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 READY VREF VDD VWW VSS hilgem

* host inputs
xlq15 Q15 VSS cparasitic c=10f
xlq14 Q14 VSS cparasitic c=10f
xlq13 Q13 VSS cparasitic c=10f
xlq12 Q12 VSS cparasitic c=10f
xlq11 Q11 VSS cparasitic c=10f
xlq10 Q10 VSS cparasitic c=10f
xlq9 Q9 VSS cparasitic c=10f
xlq8 Q8 VSS cparasitic c=10f
xlq7 Q7 VSS cparasitic c=10f
xlq6 Q6 VSS cparasitic c=10f
xlq5 Q5 VSS cparasitic c=10f
xlq4 Q4 VSS cparasitic c=10f
xlq3 Q3 VSS cparasitic c=10f
xlq2 Q2 VSS cparasitic c=10f
xlq1 Q1 VSS cparasitic c=10f
xlq0 Q0 VSS cparasitic c=10f
xlready READY VSS cparasitic c=10f

.include latch_ic_host.spice
.include ../spice/hilgem.spice
.include ../spice/hilgem_core.spice
.include ../spice/gc_column.spice
.include ../spice/gc_column_est.spice
.include ../spice/timing_gen.spice
.include ../build/synth/hilgem_ctrl.spice

* bits only, so the function bench's tolerance
.option reltol=3e-3

.csparam supply={vdd}

.control
save CLK READY Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ xmacro.go xmacro.done xmacro.rd xmacro.wr xmacro.row0 xmacro.row1 xmacro.qc0 xmacro.qc1
* the step is held to 0.1 ns, as in the function bench, against 'timestep too small'
tran 20p 355n 0 0.1n
let reached = time[length(time) - 1]
let complete = reached ge 355n - 0.1n
let half = 0.5*supply

* READY high at each presented rise, so that every access was taken once
let taken = 0
foreach rise 110n 170n 230n 290n
  meas tran ready_level find v(READY) at=$rise
  let taken = taken + (ready_level gt half)
end
echo "accesses_taken = $&taken"

* Q at the third rise after each read, where READY is high at every corner: row 0 holds 0x5555
* (even bits high) and row 1 0xAAAA
let correct = 0
foreach bit 0 2 4 6 8 10 12 14
  meas tran row0_even find v(q$bit) at=290n
  meas tran row1_even find v(q$bit) at=350n
  let correct = correct + (row0_even gt half) + (row1_even lt half)
end
foreach bit 1 3 5 7 9 11 13 15
  meas tran row0_odd find v(q$bit) at=290n
  meas tran row1_odd find v(q$bit) at=350n
  let correct = correct + (row0_odd lt half) + (row1_odd gt half)
end

* DONE high time in the two reads, the strobe that ends a cycle
meas tran done_rise3 when v(xmacro.done)=$&half rise=3
meas tran done_fall3 when v(xmacro.done)=$&half fall=3
meas tran done_rise4 when v(xmacro.done)=$&half rise=4
meas tran done_fall4 when v(xmacro.done)=$&half fall=4
let done_high_ns = (done_fall3 - done_rise3)*1e9
if (done_fall4 - done_rise4)*1e9 lt done_high_ns
  let done_high_ns = (done_fall4 - done_rise4)*1e9
end
echo "done_high_ns = $&done_high_ns"

if complete
  echo "bits_correct = $&correct"
else
  echo "error: the transient ended at $&reached s"
end
write host.raw
.endc
.end
