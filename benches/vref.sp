HILGEM VREF movement: all 16 sense amplifiers fire on an all-0 row and then on an all-1 row
.param vdd=1.2 vww=3.3
.csparam supply={vdd}

* full supply from the start, latches set below; a supply ramp coupled the floating storage nodes
* up by 70 mV through the read device's well and starved the reads of a 0
vdd VDD 0 {vdd}
vss VSS 0 0
vww VWW 0 {vww}

* sense reference through the bench's 1 kohm source impedance
vref refsrc 0 0.3
rref refsrc VREF 1k

* read row 0 from 45 ns and row 1 from 75 ns
* GO is held for 20 ns, past DONE at slow, because no logic clears it here
vgo go_src 0 pwl(0 0 45n 0 45.1n {vdd} 65n {vdd} 65.1n 0 75n 0 75.1n {vdd} 95n {vdd} 95.1n 0)
vrd rd_src 0 pwl(0 0 40n 0 40.1n {vdd})
vwb wb_src 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
vrow0 row0_src 0 pwl(0 0 40n 0 40.1n {vdd} 70n {vdd} 70.1n 0)
vrow1 row1_src 0 pwl(0 0 70.2n 0 70.3n {vdd} 100n {vdd})
rgo go_src go_in 1k
rrd rd_src rd_in 1k
rwb wb_src wb_in 1k
rrow0 row0_src row0_in 1k
rrow1 row1_src row1_in 1k
vlow low 0 0
rlow low low_in 1k

* kit buffers, buf_2 on nets that cross the macro
xgo GO go_in VDD VSS sg13g2_buf_2
xrd RD rd_in VDD VSS sg13g2_buf_2
xwr WR low_in VDD VSS sg13g2_buf_2
xwb WB wb_in VDD VSS sg13g2_buf_2
xrow0 ROW0 row0_in VDD VSS sg13g2_buf_2
xrow1 ROW1 row1_in VDD VSS sg13g2_buf_2
xrow2 ROW2 low_in VDD VSS sg13g2_buf_2
xrow3 ROW3 low_in VDD VSS sg13g2_buf_2
xrow4 ROW4 low_in VDD VSS sg13g2_buf_2
xrow5 ROW5 low_in VDD VSS sg13g2_buf_2
xrow6 ROW6 low_in VDD VSS sg13g2_buf_2
xrow7 ROW7 low_in VDD VSS sg13g2_buf_2
xrow8 ROW8 low_in VDD VSS sg13g2_buf_2
xrow9 ROW9 low_in VDD VSS sg13g2_buf_2
xrow10 ROW10 low_in VDD VSS sg13g2_buf_2
xrow11 ROW11 low_in VDD VSS sg13g2_buf_2
xrow12 ROW12 low_in VDD VSS sg13g2_buf_2
xrow13 ROW13 low_in VDD VSS sg13g2_buf_2
xrow14 ROW14 low_in VDD VSS sg13g2_buf_2
xrow15 ROW15 low_in VDD VSS sg13g2_buf_2
xdc0 DC0 low_in VDD VSS sg13g2_buf_1
xdc1 DC1 low_in VDD VSS sg13g2_buf_1
xdc2 DC2 low_in VDD VSS sg13g2_buf_1
xdc3 DC3 low_in VDD VSS sg13g2_buf_1
xdc4 DC4 low_in VDD VSS sg13g2_buf_1
xdc5 DC5 low_in VDD VSS sg13g2_buf_1
xdc6 DC6 low_in VDD VSS sg13g2_buf_1
xdc7 DC7 low_in VDD VSS sg13g2_buf_1
xdc8 DC8 low_in VDD VSS sg13g2_buf_1
xdc9 DC9 low_in VDD VSS sg13g2_buf_1
xdc10 DC10 low_in VDD VSS sg13g2_buf_1
xdc11 DC11 low_in VDD VSS sg13g2_buf_1
xdc12 DC12 low_in VDD VSS sg13g2_buf_1
xdc13 DC13 low_in VDD VSS sg13g2_buf_1
xdc14 DC14 low_in VDD VSS sg13g2_buf_1
xdc15 DC15 low_in VDD VSS sg13g2_buf_1

xcore ROW15 ROW14 ROW13 ROW12 ROW11 ROW10 ROW9 ROW8 ROW7 ROW6 ROW5 ROW4 ROW3 ROW2 ROW1 ROW0 GO RD WR WB DC15 DC14 DC13 DC12 DC11 DC10 DC9 DC8 DC7 DC6 DC5 DC4 DC3 DC2 DC1 DC0 QC15 QC14 QC13 QC12 QC11 QC10 QC9 QC8 QC7 QC6 QC5 QC4 QC3 QC2 QC1 QC0 DONE VREF VDD VWW VSS hilgem_core

* row 0 holds 0 and row 1 holds 1 in every column, the other rows 0
.ic v(xcore.xcol0.xc0_sn)=0 v(xcore.xcol0.xc1_sn)={vdd-0.15} v(xcore.xcol0.xc2_sn)=0 v(xcore.xcol0.xc3_sn)=0 v(xcore.xcol0.xc4_sn)=0 v(xcore.xcol0.xc5_sn)=0 v(xcore.xcol0.xc6_sn)=0 v(xcore.xcol0.xc7_sn)=0
+ v(xcore.xcol0.xc8_sn)=0 v(xcore.xcol0.xc9_sn)=0 v(xcore.xcol0.xc10_sn)=0 v(xcore.xcol0.xc11_sn)=0 v(xcore.xcol0.xc12_sn)=0 v(xcore.xcol0.xc13_sn)=0 v(xcore.xcol0.xc14_sn)=0 v(xcore.xcol0.xc15_sn)=0
.ic v(xcore.xcol1.xc0.sn)=0 v(xcore.xcol1.xc1.sn)={vdd-0.15} v(xcore.xcol1.xc2.sn)=0 v(xcore.xcol1.xc3.sn)=0 v(xcore.xcol1.xc4.sn)=0 v(xcore.xcol1.xc5.sn)=0 v(xcore.xcol1.xc6.sn)=0 v(xcore.xcol1.xc7.sn)=0
+ v(xcore.xcol1.xc8.sn)=0 v(xcore.xcol1.xc9.sn)=0 v(xcore.xcol1.xc10.sn)=0 v(xcore.xcol1.xc11.sn)=0 v(xcore.xcol1.xc12.sn)=0 v(xcore.xcol1.xc13.sn)=0 v(xcore.xcol1.xc14.sn)=0 v(xcore.xcol1.xc15.sn)=0
.ic v(xcore.xcol2.xc0.sn)=0 v(xcore.xcol2.xc1.sn)={vdd-0.15} v(xcore.xcol2.xc2.sn)=0 v(xcore.xcol2.xc3.sn)=0 v(xcore.xcol2.xc4.sn)=0 v(xcore.xcol2.xc5.sn)=0 v(xcore.xcol2.xc6.sn)=0 v(xcore.xcol2.xc7.sn)=0
+ v(xcore.xcol2.xc8.sn)=0 v(xcore.xcol2.xc9.sn)=0 v(xcore.xcol2.xc10.sn)=0 v(xcore.xcol2.xc11.sn)=0 v(xcore.xcol2.xc12.sn)=0 v(xcore.xcol2.xc13.sn)=0 v(xcore.xcol2.xc14.sn)=0 v(xcore.xcol2.xc15.sn)=0
.ic v(xcore.xcol3.xc0.sn)=0 v(xcore.xcol3.xc1.sn)={vdd-0.15} v(xcore.xcol3.xc2.sn)=0 v(xcore.xcol3.xc3.sn)=0 v(xcore.xcol3.xc4.sn)=0 v(xcore.xcol3.xc5.sn)=0 v(xcore.xcol3.xc6.sn)=0 v(xcore.xcol3.xc7.sn)=0
+ v(xcore.xcol3.xc8.sn)=0 v(xcore.xcol3.xc9.sn)=0 v(xcore.xcol3.xc10.sn)=0 v(xcore.xcol3.xc11.sn)=0 v(xcore.xcol3.xc12.sn)=0 v(xcore.xcol3.xc13.sn)=0 v(xcore.xcol3.xc14.sn)=0 v(xcore.xcol3.xc15.sn)=0
.ic v(xcore.xcol4.xc0.sn)=0 v(xcore.xcol4.xc1.sn)={vdd-0.15} v(xcore.xcol4.xc2.sn)=0 v(xcore.xcol4.xc3.sn)=0 v(xcore.xcol4.xc4.sn)=0 v(xcore.xcol4.xc5.sn)=0 v(xcore.xcol4.xc6.sn)=0 v(xcore.xcol4.xc7.sn)=0
+ v(xcore.xcol4.xc8.sn)=0 v(xcore.xcol4.xc9.sn)=0 v(xcore.xcol4.xc10.sn)=0 v(xcore.xcol4.xc11.sn)=0 v(xcore.xcol4.xc12.sn)=0 v(xcore.xcol4.xc13.sn)=0 v(xcore.xcol4.xc14.sn)=0 v(xcore.xcol4.xc15.sn)=0
.ic v(xcore.xcol5.xc0.sn)=0 v(xcore.xcol5.xc1.sn)={vdd-0.15} v(xcore.xcol5.xc2.sn)=0 v(xcore.xcol5.xc3.sn)=0 v(xcore.xcol5.xc4.sn)=0 v(xcore.xcol5.xc5.sn)=0 v(xcore.xcol5.xc6.sn)=0 v(xcore.xcol5.xc7.sn)=0
+ v(xcore.xcol5.xc8.sn)=0 v(xcore.xcol5.xc9.sn)=0 v(xcore.xcol5.xc10.sn)=0 v(xcore.xcol5.xc11.sn)=0 v(xcore.xcol5.xc12.sn)=0 v(xcore.xcol5.xc13.sn)=0 v(xcore.xcol5.xc14.sn)=0 v(xcore.xcol5.xc15.sn)=0
.ic v(xcore.xcol6.xc0.sn)=0 v(xcore.xcol6.xc1.sn)={vdd-0.15} v(xcore.xcol6.xc2.sn)=0 v(xcore.xcol6.xc3.sn)=0 v(xcore.xcol6.xc4.sn)=0 v(xcore.xcol6.xc5.sn)=0 v(xcore.xcol6.xc6.sn)=0 v(xcore.xcol6.xc7.sn)=0
+ v(xcore.xcol6.xc8.sn)=0 v(xcore.xcol6.xc9.sn)=0 v(xcore.xcol6.xc10.sn)=0 v(xcore.xcol6.xc11.sn)=0 v(xcore.xcol6.xc12.sn)=0 v(xcore.xcol6.xc13.sn)=0 v(xcore.xcol6.xc14.sn)=0 v(xcore.xcol6.xc15.sn)=0
.ic v(xcore.xcol7.xc0.sn)=0 v(xcore.xcol7.xc1.sn)={vdd-0.15} v(xcore.xcol7.xc2.sn)=0 v(xcore.xcol7.xc3.sn)=0 v(xcore.xcol7.xc4.sn)=0 v(xcore.xcol7.xc5.sn)=0 v(xcore.xcol7.xc6.sn)=0 v(xcore.xcol7.xc7.sn)=0
+ v(xcore.xcol7.xc8.sn)=0 v(xcore.xcol7.xc9.sn)=0 v(xcore.xcol7.xc10.sn)=0 v(xcore.xcol7.xc11.sn)=0 v(xcore.xcol7.xc12.sn)=0 v(xcore.xcol7.xc13.sn)=0 v(xcore.xcol7.xc14.sn)=0 v(xcore.xcol7.xc15.sn)=0
.ic v(xcore.xcol8.xc0.sn)=0 v(xcore.xcol8.xc1.sn)={vdd-0.15} v(xcore.xcol8.xc2.sn)=0 v(xcore.xcol8.xc3.sn)=0 v(xcore.xcol8.xc4.sn)=0 v(xcore.xcol8.xc5.sn)=0 v(xcore.xcol8.xc6.sn)=0 v(xcore.xcol8.xc7.sn)=0
+ v(xcore.xcol8.xc8.sn)=0 v(xcore.xcol8.xc9.sn)=0 v(xcore.xcol8.xc10.sn)=0 v(xcore.xcol8.xc11.sn)=0 v(xcore.xcol8.xc12.sn)=0 v(xcore.xcol8.xc13.sn)=0 v(xcore.xcol8.xc14.sn)=0 v(xcore.xcol8.xc15.sn)=0
.ic v(xcore.xcol9.xc0.sn)=0 v(xcore.xcol9.xc1.sn)={vdd-0.15} v(xcore.xcol9.xc2.sn)=0 v(xcore.xcol9.xc3.sn)=0 v(xcore.xcol9.xc4.sn)=0 v(xcore.xcol9.xc5.sn)=0 v(xcore.xcol9.xc6.sn)=0 v(xcore.xcol9.xc7.sn)=0
+ v(xcore.xcol9.xc8.sn)=0 v(xcore.xcol9.xc9.sn)=0 v(xcore.xcol9.xc10.sn)=0 v(xcore.xcol9.xc11.sn)=0 v(xcore.xcol9.xc12.sn)=0 v(xcore.xcol9.xc13.sn)=0 v(xcore.xcol9.xc14.sn)=0 v(xcore.xcol9.xc15.sn)=0
.ic v(xcore.xcol10.xc0.sn)=0 v(xcore.xcol10.xc1.sn)={vdd-0.15} v(xcore.xcol10.xc2.sn)=0 v(xcore.xcol10.xc3.sn)=0 v(xcore.xcol10.xc4.sn)=0 v(xcore.xcol10.xc5.sn)=0 v(xcore.xcol10.xc6.sn)=0 v(xcore.xcol10.xc7.sn)=0
+ v(xcore.xcol10.xc8.sn)=0 v(xcore.xcol10.xc9.sn)=0 v(xcore.xcol10.xc10.sn)=0 v(xcore.xcol10.xc11.sn)=0 v(xcore.xcol10.xc12.sn)=0 v(xcore.xcol10.xc13.sn)=0 v(xcore.xcol10.xc14.sn)=0 v(xcore.xcol10.xc15.sn)=0
.ic v(xcore.xcol11.xc0.sn)=0 v(xcore.xcol11.xc1.sn)={vdd-0.15} v(xcore.xcol11.xc2.sn)=0 v(xcore.xcol11.xc3.sn)=0 v(xcore.xcol11.xc4.sn)=0 v(xcore.xcol11.xc5.sn)=0 v(xcore.xcol11.xc6.sn)=0 v(xcore.xcol11.xc7.sn)=0
+ v(xcore.xcol11.xc8.sn)=0 v(xcore.xcol11.xc9.sn)=0 v(xcore.xcol11.xc10.sn)=0 v(xcore.xcol11.xc11.sn)=0 v(xcore.xcol11.xc12.sn)=0 v(xcore.xcol11.xc13.sn)=0 v(xcore.xcol11.xc14.sn)=0 v(xcore.xcol11.xc15.sn)=0
.ic v(xcore.xcol12.xc0.sn)=0 v(xcore.xcol12.xc1.sn)={vdd-0.15} v(xcore.xcol12.xc2.sn)=0 v(xcore.xcol12.xc3.sn)=0 v(xcore.xcol12.xc4.sn)=0 v(xcore.xcol12.xc5.sn)=0 v(xcore.xcol12.xc6.sn)=0 v(xcore.xcol12.xc7.sn)=0
+ v(xcore.xcol12.xc8.sn)=0 v(xcore.xcol12.xc9.sn)=0 v(xcore.xcol12.xc10.sn)=0 v(xcore.xcol12.xc11.sn)=0 v(xcore.xcol12.xc12.sn)=0 v(xcore.xcol12.xc13.sn)=0 v(xcore.xcol12.xc14.sn)=0 v(xcore.xcol12.xc15.sn)=0
.ic v(xcore.xcol13.xc0.sn)=0 v(xcore.xcol13.xc1.sn)={vdd-0.15} v(xcore.xcol13.xc2.sn)=0 v(xcore.xcol13.xc3.sn)=0 v(xcore.xcol13.xc4.sn)=0 v(xcore.xcol13.xc5.sn)=0 v(xcore.xcol13.xc6.sn)=0 v(xcore.xcol13.xc7.sn)=0
+ v(xcore.xcol13.xc8.sn)=0 v(xcore.xcol13.xc9.sn)=0 v(xcore.xcol13.xc10.sn)=0 v(xcore.xcol13.xc11.sn)=0 v(xcore.xcol13.xc12.sn)=0 v(xcore.xcol13.xc13.sn)=0 v(xcore.xcol13.xc14.sn)=0 v(xcore.xcol13.xc15.sn)=0
.ic v(xcore.xcol14.xc0.sn)=0 v(xcore.xcol14.xc1.sn)={vdd-0.15} v(xcore.xcol14.xc2.sn)=0 v(xcore.xcol14.xc3.sn)=0 v(xcore.xcol14.xc4.sn)=0 v(xcore.xcol14.xc5.sn)=0 v(xcore.xcol14.xc6.sn)=0 v(xcore.xcol14.xc7.sn)=0
+ v(xcore.xcol14.xc8.sn)=0 v(xcore.xcol14.xc9.sn)=0 v(xcore.xcol14.xc10.sn)=0 v(xcore.xcol14.xc11.sn)=0 v(xcore.xcol14.xc12.sn)=0 v(xcore.xcol14.xc13.sn)=0 v(xcore.xcol14.xc14.sn)=0 v(xcore.xcol14.xc15.sn)=0
.ic v(xcore.xcol15.xc0.sn)=0 v(xcore.xcol15.xc1.sn)={vdd-0.15} v(xcore.xcol15.xc2.sn)=0 v(xcore.xcol15.xc3.sn)=0 v(xcore.xcol15.xc4.sn)=0 v(xcore.xcol15.xc5.sn)=0 v(xcore.xcol15.xc6.sn)=0 v(xcore.xcol15.xc7.sn)=0
+ v(xcore.xcol15.xc8.sn)=0 v(xcore.xcol15.xc9.sn)=0 v(xcore.xcol15.xc10.sn)=0 v(xcore.xcol15.xc11.sn)=0 v(xcore.xcol15.xc12.sn)=0 v(xcore.xcol15.xc13.sn)=0 v(xcore.xcol15.xc14.sn)=0 v(xcore.xcol15.xc15.sn)=0
.include latch_ic_function.spice

* The column rig of the column benches beside the macro, at the same corner, storage-node levels
* and read timing, with its own 1/16 share of the vref source, so that the bitlines of column 0
* and of the rig can be compared at their sense instants.
vrefrig refrig 0 0.3
rrefrig refrig vref_rig 16k
xrig go_in rd_in low_in low_in row0_in row1_in q_rig done_rig vref_rig VDD VWW VSS column_rig
.ic v(xrig.xcol.xc0_sn)=0 v(xrig.xcol.xc1_sn)={vdd-0.15} v(xrig.xcol.xc2_sn)=0 v(xrig.xcol.xc3_sn)=0 v(xrig.xcol.xc4_sn)=0 v(xrig.xcol.xc5_sn)=0 v(xrig.xcol.xc6_sn)=0 v(xrig.xcol.xc7_sn)=0
+ v(xrig.xcol.xc8_sn)=0 v(xrig.xcol.xc9_sn)=0 v(xrig.xcol.xc10_sn)=0 v(xrig.xcol.xc11_sn)=0 v(xrig.xcol.xc12_sn)=0 v(xrig.xcol.xc13_sn)=0 v(xrig.xcol.xc14_sn)=0 v(xrig.xcol.xc15_sn)=0
.include column_rig.spice

* breakpoints every 0.1 ns for 10 ns after each go edge
vgrid grid 0 pwl(0 0)
rgrid grid 0 1g

.include ../spice/hilgem_core.spice
.include ../spice/gc_column.spice
.include ../spice/gc_column_est.spice
.include ../spice/timing_gen.spice

.control
let grid = vector(2*200)*0
let index = 0
while index < 100
  let grid[2*index] = 45n + 0.1n*index
  let grid[2*(index + 100)] = 75n + 0.1n*index
  let index = index + 1
end
alter @vgrid[pwl] = grid

save xrig.sae xrig.xcol.rbl VREF GO DONE xcore.sae xcore.rwl_en QC15 QC14 QC13 QC12 QC11 QC10 QC9 QC8 QC7 QC6 QC5 QC4 QC3 QC2 QC1 QC0 xcore.xcol0.rbl xcore.xcol5.rbl
tran 20p 100n 0 1n

* vref movement from its level at the go edge to the sense instant and 0.5 ns after it
let half = 0.5*supply
let vref_move_mv = 0
let read = 0
foreach start 45n 75n
  meas tran go_rise when v(go)=half rise=1 from=$start
  meas tran sense when v(xcore.sae)=half rise=1 from=$start
  meas tran vref_go find v(vref) at=go_rise
  meas tran vref_sense find v(vref) at=sense
  let settle = sense + 0.5n
  meas tran vref_low min v(vref) from=go_rise to=settle
  meas tran vref_high max v(vref) from=go_rise to=settle
  let move = 1e3*max(abs(vref_low - vref_go), abs(vref_high - vref_go))
  if move > vref_move_mv
    let vref_move_mv = move
  end
  let at_sense_mv = 1e3*(vref_sense - vref_go)
  echo "vref_at_sense_row$&read = $&at_sense_mv"
  let read = read + 1
end
echo "vref_move_mv = $&vref_move_mv"

* read data of both rows, every column
let ones_row0 = 0
let ones_row1 = 0
meas tran q0_row0 find v(QC0) at=69n
meas tran q0_row1 find v(QC0) at=99n
let ones_row0 = ones_row0 + (q0_row0 gt half)
let ones_row1 = ones_row1 + (q0_row1 gt half)
meas tran q1_row0 find v(QC1) at=69n
meas tran q1_row1 find v(QC1) at=99n
let ones_row0 = ones_row0 + (q1_row0 gt half)
let ones_row1 = ones_row1 + (q1_row1 gt half)
meas tran q2_row0 find v(QC2) at=69n
meas tran q2_row1 find v(QC2) at=99n
let ones_row0 = ones_row0 + (q2_row0 gt half)
let ones_row1 = ones_row1 + (q2_row1 gt half)
meas tran q3_row0 find v(QC3) at=69n
meas tran q3_row1 find v(QC3) at=99n
let ones_row0 = ones_row0 + (q3_row0 gt half)
let ones_row1 = ones_row1 + (q3_row1 gt half)
meas tran q4_row0 find v(QC4) at=69n
meas tran q4_row1 find v(QC4) at=99n
let ones_row0 = ones_row0 + (q4_row0 gt half)
let ones_row1 = ones_row1 + (q4_row1 gt half)
meas tran q5_row0 find v(QC5) at=69n
meas tran q5_row1 find v(QC5) at=99n
let ones_row0 = ones_row0 + (q5_row0 gt half)
let ones_row1 = ones_row1 + (q5_row1 gt half)
meas tran q6_row0 find v(QC6) at=69n
meas tran q6_row1 find v(QC6) at=99n
let ones_row0 = ones_row0 + (q6_row0 gt half)
let ones_row1 = ones_row1 + (q6_row1 gt half)
meas tran q7_row0 find v(QC7) at=69n
meas tran q7_row1 find v(QC7) at=99n
let ones_row0 = ones_row0 + (q7_row0 gt half)
let ones_row1 = ones_row1 + (q7_row1 gt half)
meas tran q8_row0 find v(QC8) at=69n
meas tran q8_row1 find v(QC8) at=99n
let ones_row0 = ones_row0 + (q8_row0 gt half)
let ones_row1 = ones_row1 + (q8_row1 gt half)
meas tran q9_row0 find v(QC9) at=69n
meas tran q9_row1 find v(QC9) at=99n
let ones_row0 = ones_row0 + (q9_row0 gt half)
let ones_row1 = ones_row1 + (q9_row1 gt half)
meas tran q10_row0 find v(QC10) at=69n
meas tran q10_row1 find v(QC10) at=99n
let ones_row0 = ones_row0 + (q10_row0 gt half)
let ones_row1 = ones_row1 + (q10_row1 gt half)
meas tran q11_row0 find v(QC11) at=69n
meas tran q11_row1 find v(QC11) at=99n
let ones_row0 = ones_row0 + (q11_row0 gt half)
let ones_row1 = ones_row1 + (q11_row1 gt half)
meas tran q12_row0 find v(QC12) at=69n
meas tran q12_row1 find v(QC12) at=99n
let ones_row0 = ones_row0 + (q12_row0 gt half)
let ones_row1 = ones_row1 + (q12_row1 gt half)
meas tran q13_row0 find v(QC13) at=69n
meas tran q13_row1 find v(QC13) at=99n
let ones_row0 = ones_row0 + (q13_row0 gt half)
let ones_row1 = ones_row1 + (q13_row1 gt half)
meas tran q14_row0 find v(QC14) at=69n
meas tran q14_row1 find v(QC14) at=99n
let ones_row0 = ones_row0 + (q14_row0 gt half)
let ones_row1 = ones_row1 + (q14_row1 gt half)
meas tran q15_row0 find v(QC15) at=69n
meas tran q15_row1 find v(QC15) at=99n
let ones_row0 = ones_row0 + (q15_row0 gt half)
let ones_row1 = ones_row1 + (q15_row1 gt half)
let bits_wrong = ones_row0 + 16 - ones_row1
echo "ones_row0 = $&ones_row0"
echo "ones_row1 = $&ones_row1"
echo "bits_wrong = $&bits_wrong"

* bitline of a stored 0 and a stored 1, column 0 of the macro against the rig, as a share of the
* macro's bitline swing for a 0
let rbl_macro = vector(2)
let rbl_rig = vector(2)
let read = 0
foreach start 45n 75n
  meas tran sense_macro when v(xcore.sae)=half rise=1 from=$start
  meas tran sense_rig when v(xrig.sae)=half rise=1 from=$start
  meas tran bitline_macro find v(xcore.xcol0.rbl) at=sense_macro
  meas tran bitline_rig find v(xrig.xcol.rbl) at=sense_rig
  let rbl_macro[read] = bitline_macro
  let rbl_rig[read] = bitline_rig
  let read = read + 1
end
let rbl_zero_macro_mv = 1e3*rbl_macro[0]
let rbl_zero_rig_mv = 1e3*rbl_rig[0]
let rbl_one_macro_mv = 1e3*rbl_macro[1]
let rbl_one_rig_mv = 1e3*rbl_rig[1]
let rbl_mismatch_pct = 100*max(abs(rbl_rig[0] - rbl_macro[0]), abs(rbl_rig[1] - rbl_macro[1]))/rbl_macro[0]
echo "rbl_zero_macro_mv = $&rbl_zero_macro_mv"
echo "rbl_zero_rig_mv = $&rbl_zero_rig_mv"
echo "rbl_one_macro_mv = $&rbl_one_macro_mv"
echo "rbl_one_rig_mv = $&rbl_one_rig_mv"
echo "rbl_mismatch_pct = $&rbl_mismatch_pct"
.endc
.end
