Cell sizing
===========

The write device's length and the MIM size were chosen from the cell bench (benches/cell.sp), which
holds a stored 1 at VDD - 0.15 V with WWL, WBL, RWL and RBL at VSS, splits the storage-node current by
path from the devices' operating-point currents, and finds the read device's trip level. The trip
level is the storage-node voltage at which MR, with RWL at VDD and RBL at 0.22 V (VREF less 80 mV),
carries a tenth of a stored 0's read current.

Figures from ``signoff sim signoff/hilgem.toml cell`` on the schematic, MW 0.3 by 1.0 um:

.. list-table::
   :header-rows: 1

   * - Corner
     - Held 1 (fA)
     - MW channel (fA)
     - Junction (fA)
     - MR gate (fA)
     - Read current of a 0 (uA)
     - Trip level (V)
   * - tt, 1.2 V, 27 C
     - 1.40
     - 1.40
     - below 1e-12
     - 0
     - 11.9
     - 0.42
   * - slow, ss, 1.08 V, 0 C
     - 0.022
     - 0.022
     - below 1e-13
     - 0
     - 5.1
     - 0.29
   * - fast, ff, 1.32 V, 85 C
     - 434
     - 434
     - below 1e-10
     - 0
     - 20.8
     - 0.59
   * - sf, 1.08 V, 0 C
     - 0.045
     - 0.045
     - below 1e-13
     - 0
     - 8.7
     - 0.35
   * - fs, 1.08 V, 85 C
     - 243
     - 243
     - below 1e-10
     - 0
     - 7.1
     - 0.38

The channel of the write device is the only path the kit's models give. The thick-oxide models
carry no gate current, and their junction current is below a femtoampere, so silicon will leak more
than these figures. The node current printed beside them (node_fa) differs from the sum by about
2 fA at 0 and 27 C, which is the solver's resolution at the bench's abstol and gmin.

At the fast corner a 1 written near 1.2 V can fall about 0.5 V before the margin reaches 80 mV. With
13 fF on the storage node and 0.43 pA, that takes about 15 ms, three hundred times the 50 us that
the specification asks for. The first-cut write device of 0.3 by 2.0 um leaks 0.34 pA there, hardly
less, because the leakage of this long device falls slowly with length (0.92 pA at 0.6 um, 0.43 pA
at 1.0 um, 0.34 pA at 2.0 um, from operating points at ff and 85 C with 1.17 V across the device).
L = 1.0 um was chosen: it halves the gate charge and the word-line load of the 2.0 um device, halves
the feedthrough on a written 1, and shortens the write, for 25 % more leakage. The MIM stays at 2.6
by 2.6 um, because with 10.5 fF the read word line moves a held 0 by only about 70 mV and the word
line fall costs a written 1 about 80 mV; a smaller capacitor would buy retention that is not needed
at the cost of those margins.

The retention bench (benches/retention.sp) then measures the same decay through reads, with the
timing generator setting the sense instant.
