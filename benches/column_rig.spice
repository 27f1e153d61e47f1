* one column with its timing generator and two rows of drivers, for the column benches
.subckt column_rig START RD WR D SEL0 SEL1 Q DONE RWL0 VREF VDD VWW VSS RSTN

* bench inputs enter through kit buffers
XBST START_B START VDD VSS sg13g2_buf_1
XBRD RD_B RD VDD VSS sg13g2_buf_2
XBWR WR_B WR VDD VSS sg13g2_buf_2
XBD D_B D VDD VSS sg13g2_buf_1
XBS0 SEL0_B SEL0 VDD VSS sg13g2_buf_1
XBS1 SEL1_B SEL1 VDD VSS sg13g2_buf_1

* go flop, cleared by done as in the control logic
XBRS RSTN_B RSTN VDD VSS sg13g2_buf_1
XIDN DONE_N DONE VDD VSS sg13g2_inv_1
XAGR GO_CLR_N DONE_N RSTN_B VDD VSS sg13g2_and2_1
XGO GO_I GO_N START_B VDD GO_CLR_N VDD VSS sg13g2_dfrbp_1
XBGO GO GO_I VDD VSS sg13g2_buf_2

XTG GO RD_B WR_B PRE RWL_EN SAE WWL_EN WEN DONE VDD VWW VSS timing_gen

* rows 0 and 1; the other 14 rows hold their cells
XWWL0 SEL0_B WWL_EN WWL0 VDD VWW VSS wwl_driver
XRWL0 SEL0_B RWL_EN RWL0 VDD VSS rwl_driver
XWWL1 SEL1_B WWL_EN WWL1 VDD VWW VSS wwl_driver
XRWL1 SEL1_B RWL_EN RWL1 VDD VSS rwl_driver

* 15 more write-device gates and row wire on each driven row
XLW0 WWL0 VSS cparasitic c=30f
XLW1 WWL1 VSS cparasitic c=30f
XLR1 RWL1 VSS cparasitic c=20f

* the rest of the array on the control nets
XLPRE PRE VSS cparasitic c=25f
XLSAE SAE VSS cparasitic c=60f
XLWEN WEN VSS cparasitic c=40f

XCOL VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WWL1 WWL0 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS RWL1 RWL0 PRE SAE WEN D_B Q VREF VDD VSS gc_column
.ends column_rig
