stress script case: a driver leg and a cell behind a thin buffer
.subckt leg IN OUT VDD VWW VSS
XP OUT IN VWW VWW sg13_hv_pmos w=1u l=0.5u
XN OUT IN VSS VSS sg13_hv_nmos w=1u l=0.6u
.ends leg
.subckt cell WWL BL VSS
XMW BL WWL SN VSS sg13_hv_nmos w=0.3u l=1u
XCS SN VSS cap_cmim w=2.6u l=2.6u
.ends cell
.subckt buffer A Y VDD VSS
XBN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
XBP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends buffer
xleg in wl vdd vww 0 leg
xcell wl bl 0 cell
xsense bl out vdd 0 buffer
xlogic a b vdd 0 buffer
.subckt buffer A Y VDD VSS
XBN Y A VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends buffer
