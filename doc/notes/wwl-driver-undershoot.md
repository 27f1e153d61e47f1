# Word-line level shifter undershoot

The first wwl_driver used thick-oxide nmos pull-downs (4 by 0.6 um) with their gates on the select signals. At the slow and sf corners the low node of the level shifter (up or up_b) dipped 0.54 to 0.58 V below VSS when the select signals switched. The cross-coupled pmos then saw 4.2 V of |VGS| and |VDS| at sf, against a 3.6 V rail and a 3.3 V rating.

## Cause

When a pull-down turns off, its drain is held low only by that device. Its gate falls by VDD, and the gate-drain capacitance, which in triode includes half the channel, pushes the drain below VSS until the device conducts in reverse at about one threshold. The other node falling through the pmos pair's gate capacitance adds to it.

## Fix

Each pull-down is now a core nmos switch (2 by 0.13 um) under a thick-oxide cascode (6 by 0.6 um) whose gate sits on VDD. The switch's gate edge couples only into the node between the two, which stays between VSS and about 0.9 V, and the cascode gate never moves. The undershoot of up and up_b fell to about 80 mV.

| Corner | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|
| largest \|VGS\| or \|VDS\| over VWW, direct pull-down (mV) | | 580 | | 580 | |
| the same, cascoded (mV) | 84 | 73 | 96 | 78 | 74 |

The remaining 70 to 100 mV above VWW comes from edge coupling lasting under 0.1 ns, and from WWL being lifted above VWW by the row's write devices as their storage nodes charge. It still exceeds a limit of VWW plus 50 mV.
