Crossings
=========

Each block's shortest testbench was run away from the sign-off corners by ``make crossings``
(crossings/crossings.mk, configuration crossings/crossings.toml, which adds two corners with the
MIM and resistor corners set against the transistors'). The make target is not part of CI. The
column in the access and sense-window benches and the cell are the extracted layout; the other
blocks are schematic. The figures below are from the run of commit 96877e4 (the column benches of the
clean-clone run of 31cd260); every row was met.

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
     - 3.17
     - 2.59
     - 202
     - 15.6
     - 50.6
     - 3.72
   * - ff, 1.32 V, 0 C
     - 1.60
     - 7.17
     - 1.04
     - 1.03
     - 314
     - 26.6
     - below resolution
     - 1.40
   * - ff, 1.08 V, 85 C
     - 2.63
     - 11.18
     - 1.71
     - 1.68
     - 271
     - 17.8
     - 419
     - 2.35
   * - fs, 1.32 V, 85 C
     - 2.18
     - 10.37
     - 1.46
     - 1.35
     - 314
     - 27.3
     - 251
     - 3.18
   * - ss, 1.08 V, 0 C, MIM and resistors bcs
     - 5.08
     - 16.51
     - 3.43
     - 2.86
     - 161
     - 12.2
     - below resolution
     - 2.42
   * - ff, 1.32 V, 85 C, MIM and resistors wcs
     - 1.77
     - 8.27
     - 1.18
     - 1.11
     - 334
     - 27.8
     - 433
     - 1.81

The sense window (reads 40 mV either side of each trip point) decided correctly in every case. The
sense amplifier decided a 57 mV input within 1.15 ns at worst (ss, 1.08 V, 0 C with bcs passives,
and 1.14 ns at ss and 85 C). The refresh cycle at ss and 85 C, 16.93 ns, is the closest to its 18 ns
limit. The held-1 leakage below resolution is the cell bench's current at 0 C, a few femtoamperes of
either sign.
