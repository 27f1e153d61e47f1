Column layout
=============

The drawn core is one column (gc_column): sixteen gain cells stacked at their pitch, with the read
bitline (RBL) and write bitline (WBL) running straight down the column into the periphery below it.
The periphery holds the predischarge device, the sense amplifier, the write driver and the column's
share of the VREF decoupling. The layout is written by ``layout/column.py``, a klayout.db script
that reads ``spice/gc_column.spice`` and the leaf netlists it instantiates, takes every width,
space, enclosure and matching rule from ``layout/rules.json``, and stops with the rule's name when
a placement breaks one. ``make layout`` writes ``build/gds/gc_column.gds``,
``build/gds/gc_cell.gds`` and ``build/gds/gc_column_pair.gds`` (two columns abutted). The second
holds one gain cell alone, drawn by the same function that places the sixteen cells of the column, so the cell is checked, extracted and simulated as its own
block wherever a testbench instantiates it outside the column.

.. image:: layout_column.png
   :width: 30%

.. image:: layout_cell.png
   :width: 40%

The first picture shows the periphery of two abutted columns (``build/gds/gc_column_pair.gds``,
which the script writes beside the column), the second one gain cell. They are made by
``python3 layout/render.py build/gds/gc_column_pair.gds doc/layout_column.png LYP 1200 -0.4 -0.2 10.4 77``
and ``python3 layout/render.py build/gds/gc_cell.gds doc/layout_cell.png LYP``, where LYP is
``$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp``.

Floorplan
---------

.. list-table::
   :header-rows: 1

   * - Layer
     - Use
   * - Metal1
     - device wiring, the storage node inside the cell, tap rails across the column
   * - Metal2
     - RBL and WBL along the column, one line a periphery net (its slot)
   * - Metal3
     - WWL and RWL across each cell, the periphery's PRE, WEN, WB, SAE, VREF and supply rails, the
       jogs of Q and WB onto Metal4
   * - Metal4
     - VDD along the array, a VSS spine through the periphery, the risers of Q and WB
   * - Metal5
     - MIM bottom plates on VSS, continuous along the array and over the periphery
   * - TopMetal1
     - MIM top plates, the storage nodes' straps and the VREF strap

The column is 5.00 um wide and 125.82 um tall: the periphery takes the lowest 73.34 um and row k of
the array is placed at 73.34 + 3.28 k um, with row 0 nearest the periphery. Every shape lies
inside the 5.00 um pitch except the VREF MIM's bottom plate and the substrate ties' pSD, which
overhang each edge and merge with the next column's, so sixteen columns abut side by side into the
16 by 16 array. The array takes 16.4 um2 a bit, and the whole column 39.3 um2 a bit (the first,
47.7 um wide periphery gave 251 um2).

Periphery
---------

The periphery is three bands stacked down the column: an NMOS band under the array with the
predischarge device and the write driver's NMOS, an NWell band with every PMOS device, and an NMOS
band with the latch's, reset and NOR-latch NMOS devices and the enable buffer's NMOS. Each band has
a tie row at both ends, run across the full pitch with its Metal1 and Metal3 rails, so the supplies
connect by abutment. Every device is one finger a row, with its gate running across the column and
its width along it, source contacts below the gate and drain contacts above. The rows are 1.39 um
apart, and the gate is placed 0.295 to 0.11 um further from the contacts than the minimum for short
gates, so that a source or drain strip can pass under the gate's contact pad of its own row.

The rows are ordered to keep the nets that switch in every read short. In the lower NMOS band the
NOR latch's devices are placed at the bottom, next to Q's pin, the latch pair above them, then
the reset devices (XRP, XRN, XRDP, XRDN) and at the top the enable buffer's NMOS, right below the
enable buffer's PMOS, which is the lowest row of the NWell band. The NOR latch's PMOS devices follow
it, then the latch, clock-switch and input pairs, and the write driver's PMOS devices at the top.
SAE, sae_b and the drain lines then run only between the rows they connect.

Every periphery net has a Metal2 slot, a fixed x position that it keeps over its whole y range, and
nets that never overlap in y share a slot. A gate is contacted on its net's slot beside the finger,
and source and drain strips run along the row on Metal1 to their nets' slots. RBL and WBL run
straight down from the array on their own slots, and RBL is the input pair's gate line. PRE, WEN,
WB and SAE are Metal3 rails across the pitch at the rows of the devices they drive. D and Q leave
at the bottom edge on Metal2.

The latch lines are placed drain_p, out_p, out_n, drain_n, with Q and ZERO outside the two drain
lines and sae_b beyond ZERO, so that both halves of the latch see the same coupling to their
neighbours (see the note on latch nodes pulled by neighbouring lines). Q also feeds the write
driver's data gates at the top of the periphery. From its last contact at the NOR latch it jogs on
Metal3 to a Metal4 riser above ZERO's slot, which runs beside no other line, and Metal3 jogs take
it down again to the gate contacts of XGPB and XGNB. WB reaches XGPW's gate from its rail on a
Metal4 line of its own, so that it does not run beside WEN. ZERO's line runs on past its last
contact until it lies beside drain_n as far as Q lies beside drain_p, and the script computes that
length. The latch is sensitive to this balance: each fF by which Q's coupling into drain_p exceeded
ZERO's into drain_n cost a stored 1 about 50 mV of its nominal margin at tt, because a latch that
holds a 0 loads drain_p alone through Q.

The nets and devices that are matched:

.. list-table::
   :header-rows: 1

   * - Matched
     - How
   * - XIP and XIN, XSP and XSN, XLPP and XLPN, XLNP and XLNN
     - two fingers a side, A B B A between dummies (below)
   * - XRDP and XRDN, XRP and XRN
     - neighbouring rows, same size and x position
   * - drain_p and drain_n, out_p and out_n
     - each latch node between its own drain line and the other node, on neighbouring slots;
       extracted, the p side is heavier (drain 11.06 against 10.11 fF, latch node 15.68 against
       15.09 fF, source 6.07 against 5.13 fF), which stands in signoff/pending
   * - Q beside drain_p and ZERO beside drain_n
     - equal run, set by the script (extracted 2.30 and 2.25 fF)

The VREF MIM (4.4 by 28.4 um) lies above the upper bands, 0.6 um from the neighbouring column's
MIM (MIM.b). Its Metal5 plate overhangs each column edge by 0.3 um to give the 0.6 um enclosure
(MIM.c) within a single column, and merges with the plate of the array above it. A TopMetal1 strap
takes the top plate down to a Metal5 strip below the plate, which a via stack joins to the VREF
rail on Metal3.

Cell
----

The cell is 5.00 um wide and 3.28 um tall, 16.4 um2 a bit. The kit's 6T SRAM bitcell takes
3.11 by 3.06 um for two bits, 4.76 um2 a bit, so the gain cell is 3.4 times larger. The MIM, not the
two transistors, sets the pitch in both directions:

.. list-table::
   :header-rows: 1

   * - Direction
     - Set by
     - Needed
   * - height
     - TopMetal1 strap at minimum width (1.64 um, TM1.a) and space (1.64 um, TM1.b)
     - 3.28 um, against 3.20 um for the MIM and its space (MIM.b) and 2.51 um for the devices
   * - width
     - Metal5 enclosure of the MIM (0.6 um each side, MIM.c), the storage-node island beside the
       plate and TopMetal1 enclosure of its TopVia1 (0.42 um, TV1.d)
     - 5.00 um, against 4.52 um for the devices and the next column's NWell

MR sits in an NWell strip that runs down the column and MW in the substrate 0.62 um away (NW.d1).
Each cell has its own NWell tie on VDD and substrate tie on VSS, so no tap rows are needed.
RBL and WBL (Metal2), the VDD spine (Metal4), the VSS plate (Metal5), the NWell strip and the
ThickGateOx region are drawn over the full pitch of every cell, and the word lines (Metal3) over its
full width, so cells connect by abutment in both directions. Two cells side by side and two stacked
pass the script's own space checks (``tests/test_column.py``). Both
devices and both ties lie under one ThickGateOx region. The MIM is contacted by Vmim on its top
plate. TopMetal1 carries the storage node to a TopVia1 on a Metal5 island, and a via stack takes it
down to the Metal1 strap between MW's drain and MR's gate.

Sense amplifier matching
------------------------

The four pairs that set the offset are split into two fingers a side and placed A B B A down the
column, one finger a row, with a dummy finger of the same size and x position in the row above and
below the group. Each pair then shares a centroid and every finger sees the same neighbours. The
script checks the centroids, the sizes and positions of the fingers, and the dummies after placing.

.. list-table::
   :header-rows: 1

   * - Pair
     - Finger (um)
     - Band
   * - XIP, XIN (input pair)
     - 1.0 / 0.5
     - NWell
   * - XSP, XSN (clock switches)
     - 2.0 / 0.13
     - NWell
   * - XLPP, XLPN (latch)
     - 1.0 / 0.2
     - NWell
   * - XLNP, XLNN (latch)
     - 0.75 / 0.3
     - lower NMOS

Dummy gates, sources and drains are tied to their band's rail. LVS drops them, and the extracted
netlist keeps them as off devices. The unpaired devices are drawn as one finger of their full
width, the widest being the enable buffer's PMOS (4.0 um).

Rule checks
-----------

Each box is checked as it is placed: grid, minimum width (exact for cuts), and space to every shape
of another net on its layer, with the wide-line spaces (M1.e, Mn.e, Mn.f). When the drawing is
finished, the merged layers are checked for minimum area, NWell to N+ Activ, pSD to NMOS gates and
TopMetal1 to MIM. ``scripts/rulecheck.py`` then measures two rules on the written GDS, in every
``make unit``:

.. list-table::
   :header-rows: 1

   * - Rule
     - Check
   * - LU.b
     - every part of N+ Activ outside NWell lies within 20 um of a P+ substrate tie
   * - M1.e, M1.f, M2.e to M5.f, TM2.bR
     - space beside a line wider than 0.3 um (Metal1), 0.39 um (Metal2 to Metal5), 10 um, or 5 um
       (TopMetal2) over a run above 1, 10 or 50 um

Rule values are those of the SG13G2 Layout Rules, cited in ``layout/rules.json`` by rule name and
section.

Extracted net names
-------------------

The extracted netlist keeps the schematic's names in lower case, with the instance path joined by
an underscore. These are the names for probes and ``.ic`` lines in testbenches.

.. list-table::
   :header-rows: 1

   * - Net
     - Name in gc_column
     - Name in gc_cell
   * - storage node of row k
     - ``xck_sn`` (``xc0_sn`` to ``xc15_sn``)
     - ``sn``
   * - read and write bitlines
     - ``rbl``, ``wbl``
     - ports ``RBL``, ``WBL``
   * - StrongARM latch outputs
     - ``xsa_out_p``, ``xsa_out_n``
     -
   * - NOR latch outputs
     - ``zero`` (stored 0) and port ``Q``
     -
   * - NOR latch stacks
     - ``xsa_q_stack``, ``xsa_qb_stack``
     -

A cell instantiated by a testbench (for example ``xrow1``) is reached as ``xrow1.sn``.

Status
------

From ``signoff run signoff/gc_column.toml`` (capacitance-only extraction):

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's decks (main, front end, maximal)
     - 0 violations on gc_column and gc_cell; density and antenna rules not run
   * - LVS
     - match on gc_column and gc_cell
   * - Extraction
     - 181.1 fF of wiring in gc_column (RBL 15.7 fF, latch nodes 15.7 and 15.1 fF, of which 7.6 fF
       between them, Q 13.4 fF, ZERO 9.5 fF, sae_b 11.1 fF), 4.5 fF in gc_cell
   * - Own check (LU.b, wide-line spacing)
     - pass on gc_column, gc_cell and two abutted columns
   * - Planted fault (tie implant removed)
     - caught by the own check
   * - Read access at slow, extracted column and extracted row cells
     - 5.24 ns (at most 8 ns)
   * - Verdict
     - SIGNOFF PASS

Every check the script makes while placing, and ``scripts/rulecheck.py``, also pass on two columns
abutted at the pitch (``build/gds/gc_column_pair.gds``), where each column's own nets carry their
own names. The kit's DRC decks (main, front end and maximal) were run by hand on that pair and gave
0 violations. It is not part of the sign-off run.

The access testbench holds the extracted column and fifteen extracted gain cells on row 0. Its
timing generator and word-line drivers stay schematic, are not listed in ``gc_column.toml`` and
are included by the deck itself.

The same testbench in the macro's models configuration (``signoff sim signoff/hilgem.toml access
--corner slow``), where every gain cell is the extracted gc_cell, gives 5.34 ns of read access and a
refresh cycle of 16.69 ns, within the 18 ns of the macro's own row (clean-clone sign-off run, see README).
