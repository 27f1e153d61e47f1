* bench switches that hold each storage node of the rig at its level in vsn0 to vsn15 through
* the operating point and open 10 ps into the transient, so that a transient can start from a held
* state; roff leaks below an attoampere
vrelease release 0 pwl(0 1 10p 0)
.model sn_hold sw vt=0.5 vh=0.1 ron=1 roff=1e18
ssn0 xrig.xcol.xc0_sn sn_level0 release 0 sn_hold
vsn0 sn_level0 0 0
ssn1 xrig.xcol.xc1_sn sn_level1 release 0 sn_hold
vsn1 sn_level1 0 0
ssn2 xrig.xcol.xc2_sn sn_level2 release 0 sn_hold
vsn2 sn_level2 0 0
ssn3 xrig.xcol.xc3_sn sn_level3 release 0 sn_hold
vsn3 sn_level3 0 0
ssn4 xrig.xcol.xc4_sn sn_level4 release 0 sn_hold
vsn4 sn_level4 0 0
ssn5 xrig.xcol.xc5_sn sn_level5 release 0 sn_hold
vsn5 sn_level5 0 0
ssn6 xrig.xcol.xc6_sn sn_level6 release 0 sn_hold
vsn6 sn_level6 0 0
ssn7 xrig.xcol.xc7_sn sn_level7 release 0 sn_hold
vsn7 sn_level7 0 0
ssn8 xrig.xcol.xc8_sn sn_level8 release 0 sn_hold
vsn8 sn_level8 0 0
ssn9 xrig.xcol.xc9_sn sn_level9 release 0 sn_hold
vsn9 sn_level9 0 0
ssn10 xrig.xcol.xc10_sn sn_level10 release 0 sn_hold
vsn10 sn_level10 0 0
ssn11 xrig.xcol.xc11_sn sn_level11 release 0 sn_hold
vsn11 sn_level11 0 0
ssn12 xrig.xcol.xc12_sn sn_level12 release 0 sn_hold
vsn12 sn_level12 0 0
ssn13 xrig.xcol.xc13_sn sn_level13 release 0 sn_hold
vsn13 sn_level13 0 0
ssn14 xrig.xcol.xc14_sn sn_level14 release 0 sn_hold
vsn14 sn_level14 0 0
ssn15 xrig.xcol.xc15_sn sn_level15 release 0 sn_hold
vsn15 sn_level15 0 0
