Crossings
=========

Each block's shortest testbench was run away from the sign-off corners by ``make crossings``
(crossings/crossings.mk, configuration crossings/crossings.toml, which adds two corners with the
MIM and resistor corners set against the transistors'). The make target is not part of CI. The
column in the access and sense-window benches and the cell are the extracted layout; the other
blocks are schematic. The figures below are from the run of commit bab8f61 (the column with its
write-back driver); every row was met.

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
     - 4.91
     - 17.04
     - 3.17
     - 2.66
     - 202
     - 15.6
     - 50.6
     - 3.72
   * - ff, 1.32 V, 0 C
     - 1.68
     - 7.17
     - 1.04
     - 1.06
     - 293
     - 26.6
     - below resolution
     - 1.40
   * - ff, 1.08 V, 85 C
     - 2.74
     - 11.16
     - 1.71
     - 1.73
     - 292
     - 17.8
     - 419
     - 2.35
   * - fs, 1.32 V, 85 C
     - 2.30
     - 10.37
     - 1.46
     - 1.40
     - 293
     - 27.3
     - 251
     - 3.18
   * - ss, 1.08 V, 0 C, MIM and resistors bcs
     - 5.25
     - 16.54
     - 3.43
     - 2.94
     - 162
     - 12.2
     - below resolution
     - 2.42
   * - ff, 1.32 V, 85 C, MIM and resistors wcs
     - 1.86
     - 8.26
     - 1.18
     - 1.13
     - 313
     - 27.8
     - 433
     - 1.81

The sense window (reads 40 mV either side of each trip point) decided correctly in every case. The
sense amplifier decided a 57 mV input within 1.15 ns at worst (ss, 1.08 V, 0 C with bcs passives,
and 1.14 ns at ss and 85 C). The refresh cycle at ss and 85 C, 17.04 ns, is the closest to its 18 ns
limit. The held-1 leakage below resolution is the cell bench's current at 0 C, a few femtoamperes of
either sign.

In that run the write driver's testbench gave -6.4 ns for the fall of WBL after its latched bit
falls, at ff, 1.08 V, 85 C. Its target crossing was searched from 20 ns, and at 21.6 ns the word
line's rise lifts WBL to 64 mV while WEN is low, above 5 % of this VDD. The crossing is now
searched from the bit's fall at 28 ns and gives 0.35 ns there (``signoff sim crossings/crossings.toml
write_driver_tb --corner fast --at vdd=1.08``); no row uses the figure.
