Crossings
=========

Each block's shortest testbench was run away from the sign-off corners by ``make crossings``
(crossings/crossings.mk, configuration crossings/crossings.toml, which adds two corners with the
MIM and resistor corners set against the transistors'). The make target is not part of CI. The
column in the access and sense-window benches and the cell are the extracted layout; the other
blocks are schematic. The figures below are from the run of the working tree with the word-line
driver without its gate_up leg and the column with Q's riser on Metal4, before the sign-off run of
that change; every row was met.

.. list-table::
   :header-rows: 1

   * - Case
     - Read access (ns)
     - Refresh cycle (ns)
     - SAE delay (ns)
     - WBL release (ns)
     - Sense margin (mV)
     - RWL droop (mV)
     - Held-1 leakage (fA)
     - WWL rise, EN to half (ns)
   * - ss, 1.08 V, 85 C
     - 4.74
     - 16.93
     - 3.19
     - 2.90
     - 228
     - 15.6
     - 50.6
     - 2.83
   * - ff, 1.32 V, 0 C
     - 1.58
     - 7.09
     - 1.05
     - 1.13
     - 393
     - 26.6
     - below resolution
     - 1.30
   * - ff, 1.08 V, 85 C
     - 2.62
     - 11.04
     - 1.72
     - 1.90
     - 299
     - 17.8
     - 419
     - 1.71
   * - fs, 1.32 V, 85 C
     - 2.17
     - 10.35
     - 1.47
     - 1.46
     - 373
     - 27.3
     - 251
     - 2.90
   * - ss, 1.08 V, 0 C, MIM and resistors bcs
     - 5.07
     - 16.37
     - 3.45
     - 2.97
     - 193
     - 12.2
     - below resolution
     - 2.28
   * - ff, 1.32 V, 85 C, MIM and resistors wcs
     - 1.76
     - 8.15
     - 1.19
     - 1.24
     - 393
     - 27.8
     - 433
     - 1.59

The sense window (reads 40 mV either side of each trip point) decided correctly in every case. The
sense amplifier decided a 57 mV input within 1.15 ns at worst (ss, 1.08 V, 0 C with bcs passives,
and 1.14 ns at ss and 85 C). The refresh cycle at ss and 85 C, 16.93 ns, is the closest to its 18 ns
limit. The held-1 leakage below resolution is the cell bench's current at 0 C, a few femtoamperes of
either sign. The write driver's testbench gives 0.35 ns for the fall of WBL after its latched bit
falls at ff, 1.08 V and 85 C; no row uses the figure.
