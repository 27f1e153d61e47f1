* wwl_driver
.subckt wwl_driver SEL EN WWL VDD VWW VSS

* select gate, core supply
XGP1 select_n SEL VDD VDD sg13_lv_pmos w=2u l=0.13u $ drives the pull-down switch and a shifter leg
XGP2 select_n EN VDD VDD sg13_lv_pmos w=2u l=0.13u
XGN1 select_n SEL stack VSS sg13_lv_nmos w=2u l=0.13u
XGN2 stack EN VSS VSS sg13_lv_nmos w=2u l=0.13u
XIP select select_n VDD VDD sg13_lv_pmos w=2u l=0.13u
XIN select select_n VSS VSS sg13_lv_nmos w=1u l=0.13u

* level shifter, up side: pulled down while the row is selected
* up_top is also the output pmos gate. Its cascode's gate follows select_n, so up_top falls to one
* threshold above VSS during a write and both XMP2 and XOP turn on hard. In idle it sits at VWW.
XMN1 up_foot select VSS VSS sg13_lv_nmos w=4u l=0.13u $ sees at most VDD, held there by XCN1
XCN1 up_mid VDD up_foot VSS sg13_hv_nmos w=6u l=0.6u $ narrow, up_mid is charged to VWW in every write
XCP1 up_mid select_n up_top up_top sg13_hv_pmos w=2u l=0.5u $ own well, no body effect on the low level
XMP1 up_top hold_top VWW VWW sg13_hv_pmos w=0.7u l=0.5u $ weak so the pull-down leg wins at sf; it sets how long XOP conducts at the fall

* level shifter, hold side: pulled down in idle
XMN2 hold_foot select_n VSS VSS sg13_lv_nmos w=4u l=0.13u
XCN2 hold_mid VDD hold_foot VSS sg13_hv_nmos w=5u l=0.6u
XCP2 hold_mid VDD hold_top hold_top sg13_hv_pmos w=3u l=0.5u $ gate on VDD, hold_top idles a threshold above VDD
XMP2 hold_top up_top VWW VWW sg13_hv_pmos w=0.5u l=1u $ its gate sits near VSS in a write, so XCN2 must overpower it at sf

* power-up bias
* With VDD below its range neither leg can pull down and both cascodes of the up side conduct. These
* two, off once VDD is up, hold up_top at VWW and hold_top low, so the shifter settles deselected and
* the output pmos stays off.
XPU up_top VDD VWW VWW sg13_hv_pmos w=0.3u l=4u $ no current in idle, a few uA during a write
XPB VSS VDD hold_top VWW sg13_hv_pmos w=0.3u l=4u $ leakage only in idle, a few uA during a write

* output pull-up, cascoded so the off device never has VWW across its gate
XOP pull up_top VWW VWW sg13_hv_pmos w=2u l=0.5u $ narrow, it conducts at the fall until XMP1 has raised up_top
XOC WWL VDD pull pull sg13_hv_pmos w=4u l=0.5u ng=2 $ own well, pull idles near VDD plus a threshold

* output pull-down, gates swing to VDD only
XDC WWL VDD drop VSS sg13_hv_nmos w=25u l=0.6u ng=4 $ fingered, its drain was 60 % of the word line's charge
XDN drop select_n VSS VSS sg13_lv_nmos w=12u l=0.13u

* word line held towards VSS while VDD is off
XKP VSS VDD WWL WWL sg13_hv_pmos w=0.3u l=4u $ long, draws a few uA from a raised word line
.ends wwl_driver
