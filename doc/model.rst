Retention model
===============

The retention model (model/gaincell.py) gives the retention of every bit of the array and the
probability of a read error at a given refresh interval and temperature. Its parameters come from
block simulations that its own command bench (model/bench.py, bench ``model`` in
signoff/hilgem.toml) runs at the same corner, and the bench then runs the retention deck
(benches/retention.sp) on the same column to compare the model with the transistors.

The comparison with the transistors below comes from the clean-clone sign-off run named in the
README. The other tables and the plots come from the runs of commit 261dd6d, with the earlier
word-line driver and column layout. On the present column the temperature sweep stops at tt and
85 C (doc/notes on the latch balance after the short periphery lines), so they were not made again.

Decay of a stored 1
-------------------

A written 1 sits on the storage node (SN) at the written level V1 and decays towards the write
bitline, which idles at VSS. A written 0 starts below VSS and rises only to VSS, where it still has
more than 80 mV of margin (checked at every run, see below), so the 1 sets retention. With the
SN capacitance C(V) and the sum of the leakage paths I(V, T),

.. math::

   C(V)\,\frac{dV}{dt} = -I(V, T), \qquad
   I(V, T) = I_\mathrm{ch}(V, T) + I_\mathrm{j}(V, T) + I_\mathrm{gw}(V, T) + I_\mathrm{gr}(V, T)

so the time to fall from V1 to a level V\ :sub:`x` is

.. math::

   t(V_x) = \int_{V_x}^{V_1} \frac{C(V)}{I(V, T)}\,dV .

The paths are the write device's channel to the write bitline (ch), its drain junction to the
substrate (j), the write device's gate (gw) and the read device's gate (gr). Each is taken as
simulated against the SN level in 10 mV steps at 0, 15, 27, 40, 55, 70, 85 and 100 C. Between
two simulated temperatures every path follows an Arrhenius law,

.. math::

   I_p(V, T) = I_p(V, T_a)\,\exp\!\left[-\frac{E_p(V)}{k}\left(\frac{1}{T} - \frac{1}{T_a}\right)\right],

whose activation energy E\ :sub:`p` at each level is set by the two temperatures T\ :sub:`a` and
T\ :sub:`b` around T.

Trip levels
-----------

The read of a stored 1 keeps a margin m while the read bitline (RBL) at the sense instant stays
below VREF - m plus the sense amplifier's offset. The trip level V\ :sub:`m` is the SN level at
which RBL reaches that point. Retention is t(V\ :sub:`80 mV`), and a bit reads wrong once it has
reached V\ :sub:`0 mV`.

Spread
------

A bit's leakage is the median leakage times exp(sigma\ :sub:`L`\ (V) z\ :sub:`L`), and its trip
level moves by sigma\ :sub:`T` z\ :sub:`T`, with z\ :sub:`L` and z\ :sub:`T` independent standard
normal variables. sigma\ :sub:`L`\ (V) is the spread of ln I over 40 extracted cells with their own
mismatch draws. sigma\ :sub:`T` combines the read device's spread, referred to the SN through the
slope of its read current, and the sense amplifier's offset spread divided by the slope dRBL/dSN at
the trip level:

.. math::

   \sigma_T^2 = \sigma_\mathrm{MR}^2 + \left(\frac{\sigma_\mathrm{os}}{|dV_\mathrm{RBL}/dV_\mathrm{SN}|}\right)^2 .

The probability that a bit reads wrong at a refresh interval t\ :sub:`r` is

.. math::

   P_\mathrm{bit}(t_r) = \int \varphi(z_T)\,
   \Pr\!\left[\,t(V_{0\,\mathrm{mV}} + \sigma_T z_T;\, z_L) < t_r\right] dz_T ,

taken by Gauss-Hermite quadrature over z\ :sub:`T` and a root search over z\ :sub:`L`, and the
array's is 1 - (1 - P\ :sub:`bit`)\ :sup:`256`.

Block simulations
-----------------

The bench includes the sign-off header and netlist in each of its decks, so it simulates the
extracted gc_cell and gc_column, and the timing generator, word-line drivers, write driver and sense
amplifier as schematics.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Gives
   * - model/cell.sp
     - one extracted cell, every terminal on a source of its own at its hold level, SN swept
       0 to 1.4 V at eight temperatures
     - I by path, from each terminal's current
   * - model/capacitance.sp
     - the extracted column at its hold levels, the other 15 storage nodes at VSS
     - C(V) of row 1's SN, from an AC analysis
   * - model/write.sp
     - the retention bench's column rig, a 0 written to row 0 and a 1 to row 1
     - V1, 5 ns after the write's slot
   * - model/trip.sp
     - the same rig, row 1 led through 10 Mohm to 0.6, 0.4, 0.2 and 0 V and read with VREF 80 mV low
     - RBL and VREF at the sense instant and the latch's decision at each level
   * - model/spread.sp
     - 40 extracted cells, kit mismatch, seed 1
     - sigma\ :sub:`L`\ (V) at hold, read-current spread
   * - model/offset.sp
     - sense amplifiers driven through 1 kohm, 2 nominal and 20 with kit mismatch (seed 1), a
       decision each 4 ns, six bisection steps from 32 mV
     - nominal offset, sigma\ :sub:`os`, to 1 mV

The trip level is interpolated (monotone cubic) in the read bitline's distance from VREF, and each
read's decision must agree with that distance wherever it lies more than 5 mV from the latch's trip
point, or the bench stops. It also stops where a 0 at VSS keeps less than 80 mV of margin. An
amplifier that has not decided by the end of a bisection step has its input within the latch's
resolution of its trip point and keeps its level. The SN capacitance is taken in the column because
its extraction puts 2.09 fF of wire on the node against 1.76 fF in the single cell's. The
write device and read device carry no gate current in the kit's thick-oxide models, so both gate
paths read zero. Terminal currents are resolved to 1e-18 A, while the current of the source that holds
the SN resolves only about 2 fA and is not used.

Parameters
----------

From ``signoff sim signoff/hilgem.toml model --corner tt`` and ``--corner fast`` (extracted cell and
column). Currents and capacitance are given at the middle of the decay, (V1 + V\ :sub:`80 mV`)/2.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt, 1.2 V, 27 C
     - fast, 1.32 V, 85 C
   * - written level V1
     - 1.101 V
     - 1.193 V
   * - trip level, 80 mV margin
     - 0.191 V
     - 0.291 V
   * - trip level, 0 mV margin
     - 0.126 V
     - 0.203 V
   * - SN capacitance
     - 13.47 fF
     - 12.46 fF
   * - write-device channel
     - 1.94 fA
     - 407 fA
   * - junction
     - 0.10 fA
     - 1.32 fA
   * - gate paths
     - 0
     - 0
   * - channel activation energy
     - 0.38 eV (27 to 40 C)
     - 0.72 eV (85 to 100 C)
   * - sigma\ :sub:`L` of ln I, 40 cells
     - 0.23
     - 0.29
   * - read-device spread, SN referred
     - 8.0 mV
     - 8.6 mV
   * - sense amplifier offset, nominal
     - +1.0 mV
     - -3.0 mV
   * - offset sigma, 20 amplifiers
     - 9.1 mV
     - 15.6 mV
   * - dRBL/dSN at the trip level
     - -1.08
     - -0.87
   * - sigma\ :sub:`T`
     - 11.6 mV
     - 19.9 mV

At the typical corner the channel current is not a simple subthreshold current. About 1 fS between
drain and source in the kit's PSP model, which does not follow ngspice's gmin, carries a third of
it at the middle of the decay, so its activation energy is low near room temperature (0.38 eV) and
rises to 0.72 eV where the subthreshold current dominates.

Model against transistors
-------------------------

The transistor figure is the retention deck's nominal run on the same netlists at the same corner,
inside the model bench, except at tt and 85 C, where it is the deck's own row (retention_typical_hot)
from ``signoff sim signoff/hilgem.toml retention --corner tt --samples 0``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model
     - Transistors
     - Error
     - Model run
   * - fast, 1.32 V, 85 C
     - 27.62 ms
     - 31.58 ms
     - -12.6 %
     - ``signoff sim signoff/hilgem.toml model --corner fast``
   * - tt, 1.2 V, 85 C
     - 86.6 ms
     - 89.3 ms
     - -3.1 %
     - ``make model-temperature``
   * - tt, 1.2 V, 27 C
     - 6.18 s
     - no value
     - not compared
     - ``signoff sim signoff/hilgem.toml model --corner tt``

Every run simulates the extracted gc_cell and gc_column. The retention deck brackets retention by
reads at growing ages and prints the geometric middle of its last bracket, which is 29.0 to 34.4 ms
at fast (a ratio of 1.19). The SN levels that its probes record, joined linearly between probes,
cross the model's trip level of 0.291 V at 27.7 ms, 0.3 % after the model, but the read at 29.0 ms
with SN at 0.252 V still decides 1. The drawn column decides as if its latch had a systematic
offset of about 20 mV towards a 1, which the model's offset, taken from the sense amplifier alone,
does not carry (doc/notes on the latch balance after the short periphery lines). The tt and 85 C
row is from the run of commit 261dd6d.

At the typical corner and 27 C the retention deck finds no read failure up to 10 s, because the
transient does not resolve the cell's 2 fA (doc/notes/femtoampere-transient.md), so the
specification's agreement at typical and 27 C is still open.

In the macro's sign-off run (see README) the bench took 309 CPU-seconds at its two corners, the
longer run 163 s, each on one core among others.

Log-normal spread
-----------------

The analytical model of per-cell retention in "Silicon-Proven, Per-Cell Retention Time Distribution
Model for Gain-Cell Based eDRAMs" (IEEE Transactions on Circuits and Systems I, 2016), checked there
by Monte Carlo and on a 0.18 um test chip, finds retention log-normal across an array, with the write
device's threshold spread dominating. ``make model-lognormal`` holds this model against the retention
deck's 30 mismatch samples at fast and 85 C (``signoff sim signoff/hilgem.toml retention --corner
fast``, seeds 1 to 30, about 48 CPU-minutes, run once outside CI on the column with its write-back
driver). Both sides simulate the extracted cell and column.

.. list-table::
   :header-rows: 1

   * - Retention of
     - Bits
     - Median
     - sigma of ln
     - Shapiro-Wilk p of ln
     - Worst
   * - transistors, 30 samples
     - 30
     - 26.6 ms
     - 0.40
     - 0.64
     - 11.2 ms
   * - model, same count
     - 30
     - 26.1 ms
     - 0.28
     - 0.96
     - 14.0 ms
   * - model
     - 2000
     - 27.2 ms
     - 0.29
     - 0.04
     - 10.6 ms
   * - model, leakage spread alone
     - 2000
     - 27.2 ms
     - 0.29
     - 0.04
     - 11.0 ms
   * - model, trip-level spread alone
     - 2000
     - 27.6 ms
     - 0.024
     - 0.44
     - 25.2 ms

In the model the write device's leakage spread alone gives 0.29, against 0.024 from the read
device and the sense amplifier together, as the published model finds. The medians agree (26.6 ms
on transistors, also their geometric mean, against the model's 26.1 ms for 30 bits and 27.2 ms for
2000), but the transistors' spread, 0.40, is wider than the model's 0.29 by three standard errors
of a 30-sample sigma, and their worst sample (11.2 ms) lies below the model's worst of 30 (14.0 ms),
near its worst of 2000 (10.6 ms). The 30 samples of the column before its write-back driver gave
0.30; the cause of the wider spread has not been looked for. The 30 samples do not reject a
log-normal law (p of 0.64). The 2000 model bits do reject it at 5 % because sigma\ :sub:`L` falls
slightly over the decay, which a test of that size resolves. Every transistor sample falls on the
deck's grid of ages a factor of 1.19 apart (11.2 to 75.1 ms), which adds less than 0.01 to a
sigma of 0.3.

.. figure:: model_lognormal.png

   Retention of the 30 transistor samples and of 2000 model bits on a normal quantile scale, fast
   and 85 C, extracted cell and column (``make model-lognormal``).

Temperature
-----------

``make model-temperature`` runs the model bench at every corner and at 0, 27, 55 and 85 C without the
retention deck, and prints the model's retention from the blocks simulated at each temperature
beside the retention carried from the corner's own temperature by the paths' activation energies
(with V1 and the trip levels of the corner's temperature). The two agree within about 10 %, so the trip
level's move with temperature matters less than the leakage's. Model figures, extracted cell and
column:

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 C
     - 27 C
     - 55 C
     - 85 C
   * - tt
     - 19.3 s
     - 6.18 s
     - 0.78 s
     - 86.6 ms
   * - slow
     - 27.8 s
     - 13.8 s
     - 2.32 s
     - 250 ms
   * - fast
     - 11.3 s
     - 2.04 s
     - 0.231 s
     - 27.6 ms
   * - sf
     - 22.0 s
     - 8.75 s
     - 1.22 s
     - 132 ms
   * - fs
     - 18.9 s
     - 3.89 s
     - 0.436 s
     - 50.0 ms

.. figure:: model_temperature.png

   Retention against temperature at each corner, model, extracted cell and column
   (``make model-temperature`` and ``make model-plots``). The dashed line is the specification's
   50 us.

Read errors
-----------

The model bench prints the probability that a bit of the 256 reads wrong 40 us after its write, and
the row model_read_error holds it to 1e-9 at the fast corner. It is 9.8e-115 there, from the nominal
27.6 ms against the spread of the write device's leakage. A write device drawn as the thin-oxide
sg13_lv_nmos (fault thin_write_device) leaks 4.4 nA there, the model's retention falls to 2 us and
the probability to 1.

``make model-refresh`` prints the array's read-error probability against the refresh interval at
each corner's own temperature, from the same runs. The refresh interval at which it reaches 1e-9 is:

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Refresh interval for 1e-9
   * - fast
     - 85 C
     - 4.2 ms
   * - fs
     - 85 C
     - 7.7 ms
   * - tt
     - 27 C
     - 1.3 s
   * - sf
     - 0 C
     - 18 s
   * - slow
     - 0 C
     - 25 s

.. figure:: model_refresh.png

   Array read-error probability against refresh interval, model, extracted cell and column
   (``make model-refresh`` and ``make model-plots``). The dashed line is the 40 us refresh interval.

