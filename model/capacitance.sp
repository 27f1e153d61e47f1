HILGEM model: storage-node capacitance of row 1 in the extracted column, every line at its hold level
.option abstol=1e-18 gmin=1e-17

vdd vdd 0 {vdd}
vlow low 0 0
vpre pre 0 {vdd}
vref vref 0 0.3
* word lines, sense enable, write enable and data low, predischarge and write-back select on: the
* hold between refreshes
xcol low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low pre low low vdd low q vref vdd 0 gc_column
vsn xcol.xc1_sn 0 0 ac 1
* the other storage nodes held at VSS, which their own 13 fF nearly are for a small signal
vsn0 xcol.xc0_sn 0 0
vsn2 xcol.xc2_sn 0 0
vsn3 xcol.xc3_sn 0 0
vsn4 xcol.xc4_sn 0 0
vsn5 xcol.xc5_sn 0 0
vsn6 xcol.xc6_sn 0 0
vsn7 xcol.xc7_sn 0 0
vsn8 xcol.xc8_sn 0 0
vsn9 xcol.xc9_sn 0 0
vsn10 xcol.xc10_sn 0 0
vsn11 xcol.xc11_sn 0 0
vsn12 xcol.xc12_sn 0 0
vsn13 xcol.xc13_sn 0 0
vsn14 xcol.xc14_sn 0 0
vsn15 xcol.xc15_sn 0 0

.control
option numdgt=8
let level = 0
echo "sn_v cap_f" > capacitance.txt
while level le 1.4001
  alter @vsn[dc] = level
  ac lin 1 1meg 1meg
  let cap = imag(-i(vsn))/(2*pi*1e6)
  echo "$&level $&cap" >> capacitance.txt
  destroy all
  let level = level + 0.05
end
.endc
.end
