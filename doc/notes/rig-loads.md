# Column rig lighter than the array

The first column rig loaded SAE with 72 fF against about 204 fF in the macro, and RWL_EN with
15 fF against about 94 fF, so access, sense timing and the refresh cycle came out short, and the
replica and the column read under a lighter word line than the macro's.

## Cause

The rig put estimated capacitors on some control nets and none on others, and counted neither the
gates of the other 15 columns nor the enable inputs of the 14 idle rows' drivers.

## Fix

The rig (benches/column_rig.spice) now carries on each net what the macro hangs on it, with the
other 15 columns and 14 rows drawn as one kit device each of 15 or 14 times the width, and the
macro's wire estimates from the generated core netlist.

| Net | Per column or row in the macro | Rig, besides its own column and two rows |
|---|---|---|
| SAE | sense amplifier's enable buffer, 2 and 4 um, and the 8 gates behind it (11.96 fF at tt, measured) | buffer 30 and 60 um, gates 120 and 18 um, 12 fF wire |
| PRE | predischarge gate, 0.5 um | 7.5 um predischarge on the other bitlines, 12 fF wire |
| WEN | write driver's enable gates, 0.5 um each | 7.5 um each, 12 fF wire |
| RWL_EN | rwl_driver enable gates, 1 and 2 um | 14 and 28 um, 12 fF wire |
| WWL_EN | wwl_driver enable gates, 1 um each | 14 um each, 12 fF wire |
| WWL0, WWL1 | write-device gate, 0.3 by 1.0 um | 4.5 by 1.0 um, 8 fF wire |
| RWL0 | read device holding a 0, 1.0 by 0.5 um | 15 by 0.5 um with its gate at VSS, the row's largest read current |
| RWL1 | read device holding a 1 | 15 by 0.5 um with its gate at VDD |
| other bitlines | 20.6 fF measured on the drawn column, 10 fF wire | 430 fF |

The column's own bitlines have no wire load, because the drawn column's extraction will carry it;
until its layout key is set, the rig's RBL is about 10 fF lighter than the macro's.
