Control logic
=============

The control logic (rtl/) has two clock domains. The REFCLK domain holds the row counter and the
mode register ``asleep``, and the CLK domain runs accesses and the refreshes of the awake mode. One
domain at a time owns the core. The mode register decides which, changes only on a REFCLK falling
edge, and leaves the asleep mode only after the CLK domain has acknowledged SLEEP low with CLK
running. In the CLK domain no cycle starts and no core input changes until the DONE fall of the last
cycle has passed a synchroniser. The pins are those of the first logic. The times below are for a
REFCLK period of 2.5 us and a CLK period of 20 ns.

Host protocol
-------------

CE, WE, A and D are sampled at the CLK rise. An access is performed only if READY is high at that
rise, and otherwise the host presents it again. Q holds the data of the last read and is valid at
the next rise with READY high. It changes at the CLK fall before that rise, where READY rises too.
READY is decoded from flops on both CLK edges and is steady at each
rise. While awake it is low at the rise after each access or refresh (at two rises when DONE falls
after the next rise) and at the rise that an awake refresh takes, so back-to-back accesses take two
CLK cycles each.

To sleep, the host raises SLEEP and keeps CLK running for at least 5.2 us, which is two REFCLK
periods and ten CLK cycles. It may then stop CLK. READY is low from the third rise after SLEEP
rises. While CLK is stopped the macro refreshes from REFCLK alone, and SLEEP may change, since the
CLK domain sees SLEEP only at CLK rises. To wake, the host runs CLK and lowers SLEEP, in either
order, and waits for READY.

The macro starts to wake at the third CLK rise that finds SLEEP low, counted from the last rise
that found it high and across CLK stops. From that rise CLK must keep running until SLEEP has been
raised again and 5.2 us have passed. A host may stop CLK again after one or two such rises, and the
macro stays asleep. If CLK stops while the macro is waking, the mode goes awake with the CLK domain
stopped, and every tick is lost until CLK runs again.

RST_N is asynchronous, and after reset the macro is awake. A release with SLEEP high counts as a
SLEEP rise, so CLK must not be stopped within 5.2 us of it, whether it ran through the reset or
starts after it. With CLK stopped through the reset, the ticks before the mode is asleep go to the
stopped domain and are lost (one or two, one in the power bench). A CLK restart in that time can
spend a late tick on the following row, so that row is refreshed twice and the row of the tick is
not. A reset also restarts the row count at row 0, so the refresh interval does not hold across it
and the contents must be written again after it. A reset inside a cycle ends that cycle.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Cycle, DONE falls before the next CLK rise
     - 2 CLK cycles
   * - Cycle, DONE falls after it
     - 3 CLK cycles
   * - READY low after SLEEP rises
     - from the third CLK rise
   * - CLK running after each SLEEP rise, awake or waking
     - at least 5.2 us
   * - Start of a wake (SLEEP low, CLK running) to READY high
     - 5.1 to 7.6 us
   * - READY after a SLEEP pulse shorter than a REFCLK period
     - returns, can fall again for up to two REFCLK periods, steady from 7.6 us after SLEEP falls
   * - REFCLK rise to GO of an awake refresh, GO to DONE up to 30 ns
     - 40 to 100 ns (140 ns if two synchronisers resolve late)
   * - Refresh gap of a row
     - at most 16 REFCLK periods plus 140 ns (40.14 us)

The longest gap is 40.14 us, 0.35 % above the specification's refresh interval of 40 us. The
specification's read-margin and retention rows are measured 40 us after a write and beyond.

Mode handshake
--------------

At each REFCLK rise the mode register routes the tick. With ``asleep`` high the REFCLK domain starts
the refresh and holds ROW, RD and WR until the next falling edge. With ``asleep`` low the tick
toggle goes to the CLK domain, which starts the refresh at its next free rise. The row counter
advances on the falling edge after either, and each REFCLK rise gives one refresh and only one.

On each REFCLK falling edge the mode register loads ``sleep_meta OR (asleep AND NOT wake_seen)``.
It is the second flop of the REFCLK domain's SLEEP synchroniser, with one gate in front and a whole
period to settle. The CLK domain synchronises SLEEP in two flops (``sleep_seen``) and loads ``wake``
with ``NOT sleep_seen``. ``wake`` rises at the third CLK rise after SLEEP falls, and only while CLK
runs. It reaches the REFCLK domain through ``wake_meta`` and ``wake_seen`` on falling edges. The
mode returns through the synchroniser ``asleep_seen``, and the CLK domain owns the core while
``asleep_seen`` is low. Both flops of ``sleep_seen`` and both of ``asleep_seen`` are reset high, so
a CLK domain restarted after a reset with CLK stopped accepts nothing and starts nothing until it
has read SLEEP and the mode.

.. list-table::
   :header-rows: 1

   * - Phase
     - ``asleep``
     - CLK domain sees
     - ``wake``
     - Core owner
     - Tick at a REFCLK rise
   * - awake
     - low
     - awake
     - high
     - CLK domain
     - to the CLK domain
   * - entering sleep
     - low
     - awake
     - low
     - CLK domain, refreshes only
     - to the CLK domain
   * - asleep, not yet seen
     - high
     - awake
     - low
     - REFCLK domain
     - refreshed directly
   * - asleep
     - high
     - asleep
     - low
     - REFCLK domain
     - refreshed directly
   * - waking
     - high
     - asleep
     - high
     - REFCLK domain
     - refreshed directly
   * - awake, not yet seen
     - low
     - asleep
     - high
     - none, for 2 to 3 CLK cycles
     - to the CLK domain

The mode goes asleep at the second REFCLK fall after SLEEP rises, within 5.0 us, and the CLK domain
sees it two or three CLK rises later, seven CLK cycles inside the 5.2 us. A tick sent before that
fall reaches the CLK domain first, because the tick toggle changes half a period earlier and both
pass through two CLK flops. A wake takes three CLK rises for ``wake``, up to three REFCLK falls for
the mode and two or three CLK rises for ``asleep_seen``. A late first flop adds a fall only when
its input changed just before it, which leaves both longest times unchanged.

A SLEEP pulse that ``sleep_meta`` catches sends the mode asleep one fall later even if SLEEP is low
again by then. ``wake_seen`` has followed ``wake`` low during the pulse, so the mode stays asleep
for two falls, and READY, which came back after the pulse, is low again in that time.

Cycle interlock
---------------

ROW, RD and WR are the OR of the outputs of the two domains, and each domain drives them only while
it owns the core. The REFCLK domain drives them from a rise with ``asleep`` high to the next fall.
The core passes to the CLK domain on a fall at which that refresh has let go, and the CLK domain
starts nothing until it has seen the new mode. It passes back on a fall, half a period before the
first REFCLK refresh. The CLK domain starts nothing once it has seen the asleep mode, and under the
host rule its outputs are cleared about 1.1 us before that refresh. This hand-over rests on a margin
of about 60 CLK cycles against at most eight needed.

Inside the CLK domain ``started`` toggles at the rise that starts a cycle, ``finished`` copies
``started`` when DONE falls, and ``busy`` is ``started XOR finished_seen``. Nothing starts while
``busy`` is high. ``access_row``, ``rd_access`` and ``wr_access`` are loaded at a start, held while
``busy`` is high and cleared at the first rise after. Accesses and awake refreshes are serialised by
this flag, and a refresh has priority when both want a rise.

``go_access`` is set at a start and cleared only by DONE, as the timing generator requires. The
DONE fall reaches ``finished_meta`` at the next CLK rise and ``finished_seen`` at the CLK fall after
it. The second flop is on the falling edge to keep back-to-back cycles at two CLK cycles rather
than three, and leaves the first flop 10 ns to resolve. A cycle whose DONE falls after the next rise
makes READY low there and delays the next start by one CLK cycle. No rise can set GO while DONE is
high or falling, and the asynchronous clear cannot swallow a start.

Registers and signals
---------------------

.. list-table::
   :header-rows: 1

   * - Name
     - Clock
     - Reset
     - Function
   * - ``sleep_meta``, ``asleep``
     - REFCLK fall
     - low
     - SLEEP synchroniser and mode, ``asleep`` loads ``sleep_meta OR (asleep AND NOT wake_seen)``
   * - ``wake_meta``, ``wake_seen``
     - REFCLK fall
     - low
     - synchroniser of ``wake``
   * - ``tick_toggle``, ``refresh_toggle``
     - REFCLK rise
     - low
     - a tick for the CLK domain, a refresh of the REFCLK domain
   * - ``count``
     - REFCLK fall
     - 0
     - row counter, advanced after each tick or refresh
   * - ``go`` (sequencer)
     - REFCLK rise, cleared by DONE
     - low
     - GO of a REFCLK refresh
   * - ``sleep_seen``
     - CLK rise, two flops
     - high
     - SLEEP synchroniser
   * - ``asleep_seen``
     - CLK rise, two flops
     - high
     - mode synchroniser
   * - ``tick_seen``
     - CLK rise, two flops
     - low
     - tick synchroniser, ``tick`` is its change against ``tick_last``
   * - ``wake``
     - CLK rise
     - low
     - ``NOT sleep_seen``, the acknowledge to the REFCLK domain
   * - ``started``
     - CLK rise
     - low
     - toggles at each start of a CLK-domain cycle
   * - ``finished``
     - DONE fall
     - low
     - copies ``started``, unchanged by a REFCLK refresh
   * - ``finished_meta``, ``finished_seen``
     - CLK rise, CLK fall
     - low
     - synchroniser of ``finished``
   * - ``refresh_due``
     - CLK rise
     - low
     - holds a tick until its refresh starts, cleared while ``asleep_seen`` is high
   * - ``go_access``
     - CLK rise, cleared by DONE
     - low
     - set at a start and held until DONE
   * - ``access_row``, ``rd_access``, ``wr_access``
     - CLK rise
     - 0
     - loaded at a start, held while ``busy``, then cleared
   * - ``q``
     - CLK fall
     - 0
     - read data, loaded from ``qc`` in a host read at the fall where ``finished_meta`` and
       ``finished_seen`` differ, the fall that clears ``busy``

The decoded signals are ``busy`` (``started XOR finished_seen``), ``start_refresh`` (a tick or
``refresh_due``, the core owned and not ``busy``), ``ready`` (``wake AND NOT sleep_seen AND NOT
asleep_seen AND NOT busy`` and no refresh wanted) and ``start_access`` (CE and ``ready``).

Each signal that crosses between the CLK, REFCLK and DONE clocks passes two flops, except ``count``
and ``started``. The CLK domain reads ``count`` only at the start of an awake refresh, at most 140
ns after the tick and 1.1 us before the count changes. ``started`` is steady from the start of a
cycle until after DONE has fallen. The flow treats DONE as the clock of ``finished`` and the three
clocks as asynchronous groups. ``qc`` is read into ``q`` without a synchroniser, because the column
latches hold it from the sense until the next one, and the load comes half a CLK period after
``finished_meta`` has taken the DONE fall. A refresh never loads ``q``, and with CLK stopped in
sleep its sixteen flops see no clock. DC carries
``write_data`` only in a host write (WR high, RD low) and is low at every other time. WB, the
columns' write-back select, comes from ``write_back``, a register that is loaded low at the start
of a host access, high at the start of an awake refresh, and high again with ``rd_access`` and
``wr_access`` at the first rise after the cycle. It is ORed with the REFCLK domain's
``refresh_active``, so every refresh writes back the columns' own latches, and WB and DC stay still
while the macro sleeps.

Logic bench
-----------

``make logic-test`` runs the testbench tests/logic/logic_only_tb.sv in Icarus against a stand-in
core (tests/logic/logic_only_core.sv). The REFCLK period is 2500.7 ns, so that REFCLK drifts
against CLK, and every sequence runs with host traffic of random reads and writes. The host checks
Q at the next rise with READY high against a model of the memory. A monitor fails any CLK stop
that breaks the host rules above, and every stop of the bench is checked by it.

The stand-in core flags GO rising inside a cycle, a row select that is not one-hot at GO or not
zero or one-hot at any time, a change of ROW, RD, WR or WB between the rise of GO and the fall of
DONE, a refresh with WB low or DC not 0, a host access with WB high, and a refresh that does not
take the next row in order. It writes DC, or its own latched data where WB is high, as the columns
do. It holds the refresh gap of each row to 16
REFCLK periods plus 150 ns and prints the worst. The bench also fails READY high when SLEEP was high
two rises earlier, both domains holding the core at once, a wake that takes longer than 7.7 us,
READY low at six rises in a row while awake, and a count of cycles or refreshes that differs from
the accesses performed and the REFCLK rises.

.. list-table::
   :header-rows: 1

   * - Sequence
     - Cases
   * - reset with every input unknown, outputs checked for unknowns through the whole run
     - 1
   * - checkerboard and inverse written and read, awake
     - 6 passes
   * - GO to DONE from 3 to 30 ns in steps of 0.5 ns, 7 us of traffic each
     - 55
   * - SLEEP raised and lowered around REFCLK edges, CLK stopped after 5.2 us, restarted before or
       after SLEEP falls, writes only in two of them
     - 24
   * - CLK left running while asleep, SLEEP pulses of 50 ns to 2.15 us
     - 10
   * - after a stopped sleep, CLK restarted 2 ns before SLEEP falls with an access presented, SLEEP
       raised again 0 to 7.5 us after the next REFCLK fall in steps of 10 ns, CLK stopped 5.2 us
       after the re-raise
     - 751
   * - a write presented with CLK stopped, CLK restarted 2 ns before SLEEP falls at phases 25 ns
       apart across a REFCLK period
     - 100
   * - SLEEP lowered with CLK stopped, then 1 to 300 CLK rises. After one or two CLK stops again
       (and SLEEP is raised or the macro woken), after three or more SLEEP is raised again and
       CLK runs 5.2 us
     - 40
   * - reset with CLK stopped and SLEEP high, released in either REFCLK phase, CLK restarted 0 to
       7.5 us after the release in steps of 75 ns, with and without a write presented
     - 202

After a warm reset the core accepts the first refreshes out of order for three REFCLK periods,
counts the rows whose tick was lost (at most two, checked) and excuses their next gap.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - logic.failures
     - 0
   * - logic.checks
     - 986084
   * - logic.unknown_outputs
     - 0
   * - worst refresh gap (limit 40161.2 ns)
     - 40114.1 ns, row 2
   * - longest REFCLK rise to GO of an awake refresh
     - 99.9 ns
   * - longest wake, SLEEP low and CLK running to READY
     - 7.60 us
   * - asleep mode seen after a SLEEP pulse, from SLEEP fall
     - up to 7.33 us
   * - ticks lost to the 202 warm resets with CLK stopped
     - 186
   * - CLK stops, each checked against the host rules
     - 1126

The run simulates 20.5 ms in about 12 s.

Effect on the other benches
---------------------------

The host of the function bench presents each access as soon as READY allows and counts Q at the
next rise with READY high. It raises ``finished`` after its last count, and the transient stops
there. The REFCLK rise at 420 ns refreshes row 0 during the first writes, and the next rise comes
after the end at tt. The stop time of 4.5 us covers every access taking three cycles.

The power bench holds SLEEP high from reset with CLK stopped. One tick is lost after reset, the
mode is asleep from the second REFCLK fall, and the REFCLK rise at 4.05 us refreshes row 1.

.. list-table::
   :header-rows: 1

   * - Bench at tt
     - Result
   * - function, bits read right
     - 512 of 512
   * - function, run
     - 2.70 us, 64 accesses and one refresh at 40 ns each, 1123 s of CPU on one thread
   * - power, retention plus refresh power
     - 6.43 uW (15.7 pJ a row, of it 1.8 pJ in the logic, 0.16 uW idle)
   * - power, refreshed row and checkerboard storage nodes held
     - row 1, 30 of 30
