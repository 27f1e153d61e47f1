* wwl_driver
.subckt wwl_driver SEL EN WWL VDD VWW VSS

* select gate, core supply
XGP1 select_n SEL VDD VDD sg13_lv_pmos w=1u l=0.13u $ light load, the switch gates are core devices
XGP2 select_n EN VDD VDD sg13_lv_pmos w=1u l=0.13u $ same as XGP1
XGN1 select_n SEL stack VSS sg13_lv_nmos w=1u l=0.13u $ series pair, matches the pmos edge
XGN2 stack EN VSS VSS sg13_lv_nmos w=1u l=0.13u $ same as XGN1
XIP select select_n VDD VDD sg13_lv_pmos w=2u l=0.13u $ drives the gate of XMN1
XIN select select_n VSS VSS sg13_lv_nmos w=1u l=0.13u $ half the pmos for a symmetric edge

* level shifter to VWW
* The pull-downs see only VDD on their gates (0.3 V of overdrive at sf and 0 C) and must overpower
* a fully on pmos at 3.6 V, so the pmos pair is kept narrow and long. Each pull-down is a core
* switch under a thick-oxide cascode whose gate sits on VDD. The cascode keeps the switch's gate
* edge off up and up_b, which otherwise dip 0.55 V below VSS and put 4.2 V across the pmos pair.
XMN1 middle_b select VSS VSS sg13_lv_nmos w=2u l=0.13u $ sees at most VDD, held there by XCN1
XCN1 up_b VDD middle_b VSS sg13_hv_nmos w=6u l=0.6u $ with XMN1 overpowers XMP1 at sf; rating l
XMN2 middle select_n VSS VSS sg13_lv_nmos w=2u l=0.13u $ same as XMN1
XCN2 up VDD middle VSS sg13_hv_nmos w=6u l=0.6u $ same as XCN1, sets the wwl fall
XMP1 up_b up VWW VWW sg13_hv_pmos w=0.3u l=1u $ weak so XMN1 wins at sf
XMP2 up up_b VWW VWW sg13_hv_pmos w=0.3u l=1u $ same as XMP1, sets the slow wwl rise

* output buffer, VWW to VSS
* WWL follows up through two inversions. up is the node that the strong pull-down moves, so the
* fall of WWL, which ends a write, never waits for a weak pmos.
XDP drive_b up VWW VWW sg13_hv_pmos w=3u l=0.5u $ wide so drive_b rises as soon as up leaves VWW
XDN drive_b up VSS VSS sg13_hv_nmos w=0.5u l=0.6u $ narrow, keeps the load on up small
XOP WWL drive_b VWW VWW sg13_hv_pmos w=4u l=0.5u $ about 0.5 ns rise of a 16-cell row at slow
XON WWL drive_b VSS VSS sg13_hv_nmos w=4u l=0.6u $ about 0.2 ns fall of a 16-cell row at sf
.ends wwl_driver
