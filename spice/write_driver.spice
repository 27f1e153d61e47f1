* write_driver
.subckt write_driver D BIT WB WEN WBL VDD VSS

* data gate: while WEN, drive D, or with WB the column's own latched bit
XGP1 pull_up D VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ drives only the output pair
XGPB data_n BIT pull_up VDD sg13_lv_pmos w=0.5u l=0.13u $ same as XGP1
XGPW data_n WB pull_up VDD sg13_lv_pmos w=0.5u l=0.13u $ same as XGP1
XGP2 data_n WEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ same as XGP1
XGN1 data_n D stack VSS sg13_lv_nmos w=0.5u l=0.13u $ series legs, match the pmos edge
XGNB data_n BIT back VSS sg13_lv_nmos w=0.5u l=0.13u $ same as XGN1
XGNW back WB stack VSS sg13_lv_nmos w=0.5u l=0.13u $ same as XGN1
XGN2 stack WEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ same as XGN1

* output
XOP WBL data_n VDD VDD sg13_lv_pmos w=2u l=0.13u $ charges about 20 fF of wbl in well under 1 ns at slow
XON WBL data_n VSS VSS sg13_lv_nmos w=1u l=0.13u $ holds wbl at VSS against wwl coupling through 16 write devices
.ends write_driver
