* write_driver
.subckt write_driver D WEN WBL VDD VSS

* data gate
XGP1 data_n D VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ drives only the output pair
XGP2 data_n WEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ same as XGP1
XGN1 data_n D stack VSS sg13_lv_nmos w=0.5u l=0.13u $ series pair, matches the pmos edge
XGN2 stack WEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ same as XGN1

* output
XOP WBL data_n VDD VDD sg13_lv_pmos w=2u l=0.13u $ charges about 20 fF of wbl in well under 1 ns at slow
XON WBL data_n VSS VSS sg13_lv_nmos w=1u l=0.13u $ holds wbl at VSS against wwl coupling through 16 write devices
.ends write_driver
