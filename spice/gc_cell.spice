* gc_cell
.subckt gc_cell WWL WBL RWL RBL VDD VSS
* thick oxide, hold leakage 0.43 pA at ff 85 C; L 1u keeps gate charge and write time low
XMW WBL WWL SN VSS sg13_hv_nmos w=0.30u l=1.0u ng=1
* thick oxide read device, no gate current; about 5 uA at ss 0 C
XMR RBL SN RWL VDD sg13_hv_pmos w=1.0u l=0.5u ng=1
* 10.5 fF above the cell, holds SN against word-line coupling
XCS SN VSS cap_cmim w=2.6u l=2.6u
.ends gc_cell
