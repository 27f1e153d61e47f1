* one column with its timing generator, rows 0 and 1 driven, and the loads of the other 15 columns
.subckt column_rig GO RD WR D SEL0 SEL1 Q DONE VREF VDD VWW VSS

* bench inputs enter through kit buffers, as from the control logic
XBGO GO_B GO VDD VSS sg13g2_buf_2
XBRD RD_B RD VDD VSS sg13g2_buf_2
XBWR WR_B WR VDD VSS sg13g2_buf_2
XBD D_B D VDD VSS sg13g2_buf_1
XBS0 SEL0_B SEL0 VDD VSS sg13g2_buf_1
XBS1 SEL1_B SEL1 VDD VSS sg13g2_buf_1

* write-back select, low in host reads and writes and high in refreshes and idle, as the logic's
XXWB WB_L RD WR VDD VSS sg13g2_xnor2_1
XBWB WB WB_L VDD VSS sg13g2_buf_2

XTG GO_B RD_B WR_B PRE RWL_EN SAE WWL_EN WEN DONE VDD VWW VSS timing_gen

* rows 0 and 1; the other 14 rows hold their cells
XWWL0 SEL0_B WWL_EN WWL0 VDD VWW VSS wwl_driver
XRWL0 SEL0_B RWL_EN RWL0 VDD VSS rwl_driver
XWWL1 SEL1_B WWL_EN WWL1 VDD VWW VSS wwl_driver
XRWL1 SEL1_B RWL_EN RWL1 VDD VSS rwl_driver

XCOL VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WWL1 WWL0 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS RWL1 RWL0 PRE SAE WEN WB D_B Q VREF VDD VSS gc_column

* the other 15 columns, each device standing for 15 in parallel
* row 0 reads 15 zeros at 0 V, the most read current and droop that the row can carry
XOR0 RBL_REST VSS RWL0 VDD sg13_hv_pmos w=15u l=0.5u ng=15
* row 1 holds 15 ones, so only its read devices' capacitance loads the word line
XOR1 RBL_REST VDD RWL1 VDD sg13_hv_pmos w=15u l=0.5u ng=15
XOW0 VSS WWL0 VSS VSS sg13_hv_nmos w=4.5u l=1.0u ng=15
XOW1 VSS WWL1 VSS VSS sg13_hv_nmos w=4.5u l=1.0u ng=15
* 15 read bitlines: 14 more read drains, a sense input and a 10 fF wire each
XORB RBL_REST VSS cparasitic c=375f
XOPRE RBL_REST PRE VSS VSS sg13_lv_nmos w=7.5u l=0.13u ng=15

* 15 sense amplifiers' enable buffers and the switch and reset gates behind them
XOSN SAE_REST SAE VSS VSS sg13_lv_nmos w=30u l=0.13u ng=15
XOSP SAE_REST SAE VDD VDD sg13_lv_pmos w=60u l=0.13u ng=15
XOSWP VDD SAE_REST VDD VDD sg13_lv_pmos w=120u l=0.13u ng=30
XOSWN VSS SAE_REST VSS VSS sg13_lv_nmos w=18u l=0.13u ng=60

* 15 write drivers' enable gates
XOWP VDD WEN VDD VDD sg13_lv_pmos w=7.5u l=0.13u ng=15
XOWN VSS WEN VSS VSS sg13_lv_nmos w=7.5u l=0.13u ng=15

* 15 write drivers' write-back gates
XOBP VDD WB VDD VDD sg13_lv_pmos w=7.5u l=0.13u ng=15
XOBN VSS WB VSS VSS sg13_lv_nmos w=7.5u l=0.13u ng=15

* 14 idle rows' driver enable gates
XORP VDD RWL_EN VDD VDD sg13_lv_pmos w=14u l=0.13u ng=14
XORN VSS RWL_EN VSS VSS sg13_lv_nmos w=28u l=0.13u ng=14
XOEP VDD WWL_EN VDD VDD sg13_lv_pmos w=14u l=0.13u ng=14
XOEN VSS WWL_EN VSS VSS sg13_lv_nmos w=14u l=0.13u ng=14

* the 15 columns' own taps of the control rails, from the extraction of gc_column
XOWSAE SAE VSS cparasitic c=30f
XOWWEN WEN VSS cparasitic c=53f
XOWWB WB VSS cparasitic c=48f
XOWPRE PRE VSS cparasitic c=17f
* wires across 16 columns, as in the macro
XWWW0 WWL0 VSS cparasitic c=8f
XWRW0 RWL0 VSS cparasitic c=8f
XWWW1 WWL1 VSS cparasitic c=8f
XWRW1 RWL1 VSS cparasitic c=8f
XWPRE PRE VSS cparasitic c=12f
XWSAE SAE VSS cparasitic c=12f
XWWEN WEN VSS cparasitic c=12f
XWWB WB VSS cparasitic c=12f
XWWEE WWL_EN VSS cparasitic c=12f
XWREE RWL_EN VSS cparasitic c=12f
.ends column_rig
