* rwl_driver
.subckt rwl_driver SEL EN RWL VDD VSS

* select gate
XGP1 select_n SEL VDD VDD sg13_lv_pmos w=1u l=0.13u $ rwl fall is not timing critical
XGP2 select_n EN VDD VDD sg13_lv_pmos w=1u l=0.13u $ same as XGP1
XGN1 select_n SEL stack VSS sg13_lv_nmos w=2u l=0.13u $ series pair, wide since pulling the gate of XOP down raises RWL
XGN2 stack EN VSS VSS sg13_lv_nmos w=2u l=0.13u $ same as XGN1

* output
XOP RWL select_n VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 $ 16 read currents, 0.6 mA at fast with 0.3 by 4 um write devices, about 60 mV of droop
XON RWL select_n VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ holds unselected rows at VSS against rbl coupling
.ends rwl_driver
