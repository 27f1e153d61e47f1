Word-line driver and device stress
==================================

Each row has one wwl_driver (spice/wwl_driver.spice). The timing generator drives the replica word
line, a quarter of a row, from wwl_replica (spice/wwl_replica.spice), which has the same select gate
and level shifter and a quarter of the output stage. The driver shifts the core-level product of SEL and EN to a word line that swings
from VSS to VWW (3.0 to 3.6 V), draws no static current, and holds every terminal pair of its
thick-oxide devices within the kit's rating in idle, which is where a word line spends all but a
few nanoseconds of every refresh interval.

Ratings
-------

The process specification (SG13G2 Process Specification, sections 2.1 to 2.6) gives one voltage
limit for each oxide, the largest VGS. It gives no VDS limit, only the drain breakdown voltage of
each device, so VDS is printed and compared with the breakdown figure. The gate limit is applied to
|VGD| as well, because the gate oxide over the drain sees it.

.. list-table::
   :header-rows: 1

   * - Devices
     - Largest VGS
     - Drain breakdown, least
   * - sg13_lv_nmos, sg13_lv_pmos (sections 2.1, 2.2)
     - 1.65 V at 125 C
     - 2.0 V, 2.2 V
   * - sg13_hv_nmos, L of 0.6 um or more (section 2.4)
     - 3.3 V at 27 C
     - 5.3 V
   * - sg13_hv_pmos, L of 0.5 um or more (section 2.5)
     - 3.3 V at 27 C
     - 5.3 V

Every thick-oxide device of the driver uses at least the rated length.

Circuit
-------

The level shifter is a cross-coupled thick-oxide pmos pair over pmos cascodes and thick-oxide nmos
cascodes, with core-oxide switches at the bottom. The nmos cascodes have their gates on VDD, so the
switches never see more than VDD. On the side that is pulled down in idle (hold), the pmos cascode's
gate is on VDD as well, so hold_top stops a threshold above VDD and the pmos driven from it sees at
most VWW less VDD less a threshold. On the side that is pulled down during a write (up), the pmos
cascode's gate follows select_n. That node falls to a threshold above VSS, but only while the row
is selected, and gives the pair the drive to flip at the slow corner.

The output pmos is driven from up_top, so it turns on as soon as the up leg has pulled that node
down, and a write has no leg of its own for the output gate. At the fall the output pmos conducts
into the falling word line until the weak pmos of the pair (XMP1) has raised up_top, which is why
the output pmos is only 2 um. It is cascoded by a pmos whose gate is on VDD, and the pull-down is
a thick-oxide nmos with its gate on VDD over a core switch, so no output device has VWW across its
gate while the word line is low. The energy of each device and the sizes tried are in the note on
crossover in the word-line driver.

.. list-table::
   :header-rows: 1

   * - Node
     - Idle
     - Selected (write)
   * - up_top
     - VWW
     - about 0.6 V (a pmos threshold)
   * - hold_top
     - 1.4 to 1.6 V after a cycle (VDD plus a threshold), falling by leakage to 1.1 to 1.2 V
     - VWW
   * - pull (between the output pmos and its cascode)
     - about VDD plus a threshold
     - VWW
   * - WWL
     - VSS
     - VWW

Two long pmos devices with their gates on VDD (XPU on up_top and XPB on hold_top) set the latch to
its deselected state while VDD is below its range, and a third (XKP) holds the word line towards
VSS. In idle they carry leakage only, and each draws a few microamperes during a write.

Edges
-----

Figures from the driver testbench (benches/wwl_driver_tb.sp) with a row of 16 cells, 10 to 90 %
of VWW for the edges and from EN at VDD/2 to the word line at VWW/2 for the delays.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rise (ns)
     - Fall (ns)
     - EN to WWL up (ns)
     - EN to WWL down (ns)
     - Above VWW (mV)
   * - tt
     - 1.62
     - 0.27
     - 1.76
     - 0.31
     - 5.5
   * - slow
     - 2.02
     - 0.53
     - 2.30
     - 0.53
     - 1.8
   * - fast
     - 1.49
     - 0.20
     - 1.58
     - 0.22
     - 7.1
   * - sf
     - 1.19
     - 0.66
     - 1.80
     - 0.57
     - 0
   * - fs
     - 2.22
     - 0.37
     - 2.55
     - 0.41
     - 5.0

The previous driver, whose pmos pair and output nmos had VWW across their gates in idle, rose in
0.29 ns and fell in 0.12 ns at the slow corner, and turned off 0.76 ns after EN. The pull-down now
has only VDD on its gates, so the fall is two to eight times slower. The timing generator waits for
the replica word line, so the cycle absorbs it: the access bench meets its rows at every corner,
with a refresh cycle of 16.6 ns at slow against 18 ns.

While the word line is high, the power-up devices draw 4.6 to 13.4 uA from VWW. In idle a driver
draws 0.21 nA from VWW and 0.79 nA from VDD at tt, and 7.6 nA and 15 nA at fast.

Stress in the column
--------------------

The stress bench (benches/stress.sp) runs the column rig (one column, its timing generator and two
rows of drivers) from full supply, writes a 0 into row 0 and a 1 into row 1, and reads both back. It
saves every node. The post script flattens the run's own netlist, extracted column included, fails
if a device's net was not saved, and prints each device's largest |VGS|, |VGD| and |VDS| at five
settled instants between cycles (static) and over the run (transient). The thick-oxide devices of
the column (the cells' write and read devices) and the replica row's gate load are reported apart
as the write devices. The figures are from the clean-clone sign-off run named in the README.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - fast (3.6 V, 1.32 V, 85 C)
     - sf (3.6 V, 1.08 V, 0 C)
   * - static thick-oxide \|VGS\| (V)
     - 3.3
     - 2.40
     - 2.52
   * - static thick-oxide \|VGD\| (V)
     - 3.3
     - 2.40
     - 2.52
   * - static thick-oxide \|VDS\| (V)
     - 5.3 (breakdown)
     - 2.78
     - 3.11
   * - thin-oxide devices on thick-oxide nets, any pair, transient (V)
     - 1.65
     - 1.48
     - 1.26
   * - word line above VWW (mV)
     - 20
     - 11.0
     - 0
   * - write device \|VGS\| or \|VGD\|, transient (V)
     - stated below
     - 3.61
     - 3.60
   * - driver gate, transient (V)
     - stated below
     - 3.21
     - 3.39

The largest static |VGS| and |VGD| are those of the pmos pair (XMP1, XMP2), whose gates are on
hold_top and up_top and whose sources are at VWW. After a long idle, leakage moves hold_top to its operating
point (1.17 V at fast, 1.07 V at sf), and the largest |VGS| or |VGD| of one driver there is 2.43 V
(fast) and 2.53 V (sf), on XMP1, from a hand run of its operating point. The thin-oxide figure at
fast is the input of the buffer behind the timing generator's replica word-line detector.

Transient stress
----------------

The write rail forces one exception: during a write of 0 the write device's gate is at VWW and its
source at VSS, 3.6 V at fast and sf. The word line is above 3.3 V for 1.3 to 1.4 ns (fast) and 2.4 ns (sf)
of each write. With one refresh of each row every 40 us this is a duty cycle of 3.4e-5 to 6.1e-5. A
host that writes the same row in every 20 ns access cycle raises it to about 0.12, so the ratio of
writes to refreshes sets the stress.

The driver adds one transient item of its own, at the start of a write, before the node
under the select_n-gated cascode (XCP1) has fallen: up to 3.39 V on XCP1 at sf, for about 0.2 ns. The timing generator's replica detector (XMLN, XMLP) and the replica row's gate
load see VWW across their gates while the replica word line is high, as the cells' write devices do.
While the word line is high, the off output nmos cascode and the hold side's nmos cascode see up to
3.5 V of VDS, within the breakdown figure.

Power-up
--------

The power-up bench (benches/powerup.sp) holds the 16 rows of drivers, each with its 16 write-device
gates and 8 fF of wire, and the timing generator with its replica, with every row select, GO, RD and
WR low through kit buffers. It ramps VWW over 2 us with VDD at 0 V, then VDD over 2 us, and then the
reverse order, and prints the highest word line over both runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - VWW first (V)
     - VDD first (V)
   * - tt
     - 0.195
     - 0.173
   * - slow
     - 0.219
     - 0.214
   * - fast
     - 0.151
     - 0.105
   * - sf
     - 0.226
     - 0.199
   * - fs
     - 0.144
     - 0.117

The limit is 0.3 V. While VWW ramps with VDD at 0 V the word line rises to about 0.2 V at fast,
by leakage and coupling from VWW (not separated here), and the VDD ramp then lifts it by up to 0.1 V,
which matches the gate overlap of the devices whose gates are on VDD, until the pull-down conducts
near 0.5 V of VDD. Held long with VDD at 0 V, the word line settles where
XKP, which conducts only in subthreshold below a threshold, sinks the leakage of the off output
pmos: an operating point of one driver at fast with VDD at 0 V and VWW at 3.6 V gives 0.29 V. A
hand run of this bench at fast that starts from that operating point and then ramps VDD gives
0.40 V, above the 0.3 V row. VDD must therefore come up
first, or within a few microseconds of VWW. With VDD first the highest word line is 0.214 V.

VREF
----

The VREF bench (benches/vref.sp) reads an all-0 row and then an all-1 row of the whole core, with
VREF at 0.3 V through 1 kohm and the 3 pF of MIM decoupling spread over the columns. It prints the
largest excursion of VREF from its level at the GO edge, up to 0.5 ns after the sense instant, and
the bits read wrong.

.. list-table::
   :header-rows: 1

   * - Corner
     - VREF movement (mV)
     - At the sense instant, all-0 and all-1 rows (mV)
     - Bits wrong
   * - tt
     - 9.3
     - -0.13, -0.16
     - 0
   * - slow
     - 5.9
     - 0.12, 0.02
     - 0
   * - fast
     - 13.4
     - -0.54, -0.53
     - 0
   * - sf
     - 7.8
     - 0.04, 0.00
     - 0
   * - fs
     - 7.5
     - -0.24, -0.27
     - 0

The limit is 15 mV. The movement is the sixteen amplifiers' kickback, 0.1 to 0.2 ns after SAE rises, while their latches
are deciding. Up to the sense instant VREF moves by less than 0.6 mV.

Benches and CPU time
--------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Corners
     - CPU each (s)
   * - stress
     - fast, sf
     - 55 (sf) and 64 (fast)
   * - powerup
     - every corner
     - 16 to 23, 93 for all five
   * - vref
     - every corner
     - 108 to 129
