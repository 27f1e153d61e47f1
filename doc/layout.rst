Column layout
=============

The drawn core is one column (gc_column): sixteen gain cells stacked at their pitch, with the read
bitline (RBL) and write bitline (WBL) running straight down the column into the periphery below it.
The periphery holds the predischarge device, the sense amplifier, the write driver and the column's
share of the VREF decoupling. The layout is written by ``layout/column.py``, a klayout.db script
that reads ``spice/gc_column.spice`` and the leaf netlists it instantiates, takes every width,
space, enclosure and matching rule from ``layout/rules.json``, and stops with the rule's name when
a placement breaks one. ``make layout`` writes ``build/gds/gc_column.gds`` and
``build/gds/gc_cell.gds``. The second holds one gain cell alone, drawn by the same function that
places the sixteen cells of the column, so the cell is checked, extracted and simulated as its own
block wherever a testbench instantiates it outside the column.

.. image:: layout_column.png
   :width: 40%

.. image:: layout_cell.png
   :width: 40%

The pictures are made by
``python3 layout/render.py build/gds/CELL.gds doc/PICTURE.png $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp``
with CELL gc_column or gc_cell.

Floorplan
---------

.. list-table::
   :header-rows: 1

   * - Layer
     - Use
   * - Metal1
     - device wiring, the storage node inside the cell, tap rails
   * - Metal2
     - RBL and WBL along the column, PMOS-row stubs into the channel
   * - Metal3
     - WWL and RWL across each cell, the periphery's tracks (one a net)
   * - Metal4
     - VDD along the column, NMOS-row stubs into the channel
   * - Metal5
     - MIM bottom plates on VSS, one continuous plate under the column
   * - TopMetal1
     - MIM top plates, each strapped to its storage node through a Metal5 island

Row k of the array is placed at 3.28 k um above the array's origin, with row 0 nearest the
periphery. The periphery is a PMOS row above a channel of Metal3 tracks and an NMOS row below it,
each finger reaching its net's track by a stub, with the VREF MIM (11.2 by 11.2 um) under the NMOS
row. Bitlines, supplies and VREF enter the channel at its left end, beside the rows. The whole
column occupies 47.7 by 84.2 um.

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
pass the script's own space checks (``tests/test_column.py``); the kit's DRC has been run on the
column and on one cell, not on a two-dimensional array. Both
devices and both ties lie under one ThickGateOx region. The MIM is contacted by Vmim on its top
plate. TopMetal1 carries the storage node to a TopVia1 on a Metal5 island, and a via stack takes it
down to the Metal1 strap between MW's drain and MR's gate.

Sense amplifier matching
------------------------

Every device is drawn as fingers of at most 2 um. The four pairs that set the offset are split into
two fingers a side and placed A B B A with a dummy finger of the same size at each end, so each pair
shares a centroid and sees the same neighbours. The script checks the centroids and the dummies
after placing.

.. list-table::
   :header-rows: 1

   * - Pair
     - Finger (um)
     - Row
   * - XIP, XIN (input pair)
     - 1.0 / 0.5
     - PMOS
   * - XSP, XSN (clock switches)
     - 2.0 / 0.13
     - PMOS
   * - XLPP, XLPN (latch)
     - 1.0 / 0.2
     - PMOS
   * - XLNP, XLNN (latch)
     - 0.75 / 0.3
     - NMOS

Dummy gates, sources and drains are tied to their row's rail. LVS drops them, and the extracted
netlist keeps them as off devices.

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
     - 251.0 fF of wiring in gc_column (RBL 24.1 fF, WBL 20.9 fF, latch nodes 32.5 and
       33.3 fF), 4.5 fF in gc_cell
   * - Own check (LU.b, wide-line spacing)
     - pass
   * - Planted fault (tie implant removed)
     - caught by the own check
   * - Read access at slow, extracted column and extracted row cells
     - 6.43 ns (at most 8 ns), against 4.64 ns on the schematic
   * - Verdict
     - SIGNOFF PASS

The access testbench holds the extracted column and fifteen extracted gain cells on row 0. Its
timing generator and word-line drivers stay schematic, are not listed in ``gc_column.toml`` and
are included by the deck itself.

The same testbench in the macro's models configuration (``signoff sim signoff/hilgem.toml access
--corner slow``), where every gain cell is the extracted gc_cell, gives 6.44 ns of read access and a
refresh cycle of 21.3 ns, above the 18 ns of the macro's own row (see the note on the refresh cycle
with the extracted column).

The periphery is 47.7 um wide and is not pitch-matched to the 5 um column, so sixteen drawn columns
can't abut as they stand. Its single channel also gives each latch node about 33 fF of track, the
largest wiring load of the periphery. Extraction adds 1.8 ns to read access in all. A pitch-matched
periphery is not drawn yet.
