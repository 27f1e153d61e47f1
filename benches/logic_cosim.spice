* control logic and function host

* icarus runs only once in an ngspice process, so the host and hilgem_ctrl share one
* d_cosim instance. signoff replaces $ROOT with the project root.
* The output delay, about a gate path, is held above the bench's 0.2 ns step limit. A shorter one
* makes d_cosim cut the analog step back to each output, and when that cut step fails Icarus
* cannot step back ('time reversal').
.model function_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/function_logic.vvp"] delay=300p

* in_low equals in_high, because an unknown band between them reaches icarus as two edges
.model logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
.model bits_dac dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n

* core to logic
aclocks [CLK REFCLK] [logic_clk logic_refclk] logic_adc
aqc [QC15 QC14 QC13 QC12 QC11 QC10 QC9 QC8 QC7 QC6 QC5 QC4 QC3 QC2 QC1 QC0]
+ [logic_qc15 logic_qc14 logic_qc13 logic_qc12 logic_qc11 logic_qc10 logic_qc9 logic_qc8 logic_qc7 logic_qc6 logic_qc5 logic_qc4 logic_qc3 logic_qc2 logic_qc1 logic_qc0] logic_adc
adone [DONE] [logic_done] logic_adc

* logic
alogic [logic_clk logic_refclk
+ logic_qc15 logic_qc14 logic_qc13 logic_qc12 logic_qc11 logic_qc10 logic_qc9 logic_qc8 logic_qc7 logic_qc6 logic_qc5 logic_qc4 logic_qc3 logic_qc2 logic_qc1 logic_qc0
+ logic_done]
+ [logic_row15 logic_row14 logic_row13 logic_row12 logic_row11 logic_row10 logic_row9 logic_row8 logic_row7 logic_row6 logic_row5 logic_row4 logic_row3 logic_row2 logic_row1 logic_row0
+ logic_go logic_rd logic_wr logic_wb
+ logic_dc15 logic_dc14 logic_dc13 logic_dc12 logic_dc11 logic_dc10 logic_dc9 logic_dc8 logic_dc7 logic_dc6 logic_dc5 logic_dc4 logic_dc3 logic_dc2 logic_dc1 logic_dc0
+ logic_bits9 logic_bits8 logic_bits7 logic_bits6 logic_bits5 logic_bits4 logic_bits3 logic_bits2 logic_bits1 logic_bits0
+ logic_finished] function_logic

* logic to core
arow [logic_row15 logic_row14 logic_row13 logic_row12 logic_row11 logic_row10 logic_row9 logic_row8 logic_row7 logic_row6 logic_row5 logic_row4 logic_row3 logic_row2 logic_row1 logic_row0]
+ [bridge_row15 bridge_row14 bridge_row13 bridge_row12 bridge_row11 bridge_row10 bridge_row9 bridge_row8 bridge_row7 bridge_row6 bridge_row5 bridge_row4 bridge_row3 bridge_row2 bridge_row1 bridge_row0] logic_dac
acontrol [logic_go logic_rd logic_wr logic_wb] [bridge_go bridge_rd bridge_wr bridge_wb] logic_dac
adata [logic_dc15 logic_dc14 logic_dc13 logic_dc12 logic_dc11 logic_dc10 logic_dc9 logic_dc8 logic_dc7 logic_dc6 logic_dc5 logic_dc4 logic_dc3 logic_dc2 logic_dc1 logic_dc0]
+ [bridge_dc15 bridge_dc14 bridge_dc13 bridge_dc12 bridge_dc11 bridge_dc10 bridge_dc9 bridge_dc8 bridge_dc7 bridge_dc6 bridge_dc5 bridge_dc4 bridge_dc3 bridge_dc2 bridge_dc1 bridge_dc0] logic_dac

* kit buffers, buf_2 on nets that cross the macro
xrow15 ROW15 bridge_row15 VDD VSS sg13g2_buf_2
xrow14 ROW14 bridge_row14 VDD VSS sg13g2_buf_2
xrow13 ROW13 bridge_row13 VDD VSS sg13g2_buf_2
xrow12 ROW12 bridge_row12 VDD VSS sg13g2_buf_2
xrow11 ROW11 bridge_row11 VDD VSS sg13g2_buf_2
xrow10 ROW10 bridge_row10 VDD VSS sg13g2_buf_2
xrow9 ROW9 bridge_row9 VDD VSS sg13g2_buf_2
xrow8 ROW8 bridge_row8 VDD VSS sg13g2_buf_2
xrow7 ROW7 bridge_row7 VDD VSS sg13g2_buf_2
xrow6 ROW6 bridge_row6 VDD VSS sg13g2_buf_2
xrow5 ROW5 bridge_row5 VDD VSS sg13g2_buf_2
xrow4 ROW4 bridge_row4 VDD VSS sg13g2_buf_2
xrow3 ROW3 bridge_row3 VDD VSS sg13g2_buf_2
xrow2 ROW2 bridge_row2 VDD VSS sg13g2_buf_2
xrow1 ROW1 bridge_row1 VDD VSS sg13g2_buf_2
xrow0 ROW0 bridge_row0 VDD VSS sg13g2_buf_2
xgo GO bridge_go VDD VSS sg13g2_buf_2
xrd RD bridge_rd VDD VSS sg13g2_buf_2
xwr WR bridge_wr VDD VSS sg13g2_buf_2
xwb WB bridge_wb VDD VSS sg13g2_buf_2
xdc15 DC15 bridge_dc15 VDD VSS sg13g2_buf_1
xdc14 DC14 bridge_dc14 VDD VSS sg13g2_buf_1
xdc13 DC13 bridge_dc13 VDD VSS sg13g2_buf_1
xdc12 DC12 bridge_dc12 VDD VSS sg13g2_buf_1
xdc11 DC11 bridge_dc11 VDD VSS sg13g2_buf_1
xdc10 DC10 bridge_dc10 VDD VSS sg13g2_buf_1
xdc9 DC9 bridge_dc9 VDD VSS sg13g2_buf_1
xdc8 DC8 bridge_dc8 VDD VSS sg13g2_buf_1
xdc7 DC7 bridge_dc7 VDD VSS sg13g2_buf_1
xdc6 DC6 bridge_dc6 VDD VSS sg13g2_buf_1
xdc5 DC5 bridge_dc5 VDD VSS sg13g2_buf_1
xdc4 DC4 bridge_dc4 VDD VSS sg13g2_buf_1
xdc3 DC3 bridge_dc3 VDD VSS sg13g2_buf_1
xdc2 DC2 bridge_dc2 VDD VSS sg13g2_buf_1
xdc1 DC1 bridge_dc1 VDD VSS sg13g2_buf_1
xdc0 DC0 bridge_dc0 VDD VSS sg13g2_buf_1

* bits_correct on BITS, 1 V a bit
abits [logic_bits9 logic_bits8 logic_bits7 logic_bits6 logic_bits5 logic_bits4 logic_bits3 logic_bits2 logic_bits1 logic_bits0]
+ [bridge_bits9 bridge_bits8 bridge_bits7 bridge_bits6 bridge_bits5 bridge_bits4 bridge_bits3 bridge_bits2 bridge_bits1 bridge_bits0] bits_dac
bbits BITS 0 v = 512*v(bridge_bits9) + 256*v(bridge_bits8) + 128*v(bridge_bits7) + 64*v(bridge_bits6) +
+ 32*v(bridge_bits5) + 16*v(bridge_bits4) + 8*v(bridge_bits3) + 4*v(bridge_bits2) + 2*v(bridge_bits1) +
+ v(bridge_bits0)

* the host's end, after its last check
afinished [logic_finished] [FINISHED] bits_dac
