Crossings
=========

The corners of the limits file pair each process with the supply, temperature and passives that usually go
with it. The specification's ranges also allow the crossings below, where a slow or fast process meets a supply,
temperature or passive corner that works against it. Each block's shortest bench was run once at each crossing,
outside CI, by ``make crossings`` on the design of commit bbc0a2c, with every block as a schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.62
     - 0
     - high
   * - ff_hot_1v62
     - ff
     - 1.62
     - 70
     - low
   * - ss_cold_low_rc
     - ss
     - 1.62
     - 0
     - low
   * - ff_hot_high_rc
     - ff
     - 1.98
     - 70
     - high

ss_cold is the limits file's own corner. The other three are added by ``signoff/crossings/saurel_crossings.toml``,
which includes the project configuration, so every bench and row is the one that CI runs, and adds the level run as
a bench of its own. ``make test`` runs only the configurations directly in ``signoff/`` and does not pick it up.

Behaviour
---------

Every block works at every crossing, and every row holds at every crossing in the runs of the results table, which
use each bench's own settings. The stretch row on read access (4 ns) is missed at all four, as it is at ss_cold in
CI. Read at the nominal code 9, the read path at ss_cold_low_rc misses the specification's 6 ns access (see below).

The ladder's taps are ratios of identical units, so code 0 stays at 49.63% and code 31 at 95.56% of the supply at
every crossing. Its current is highest with low resistance (25.1 uA at ss_cold_low_rc), and its settling is slowest
with high resistance at 1.62 V (422 ns at ss_cold). Its Thevenin resistance there is 31.6 kOhm, above the estimate
of about 20 kOhm in the architecture's ladder budget, and no row holds it.

The latch's nominal offset is within one step of the bench's search at every crossing. Its resolution time is
slowest at the slow process and 0 C (0.56 ns). The passives do not move it, because the bench drives the latch
through plain source resistors and load capacitors, which the passive corners do not scale. The sense-amplifier
offset row is a 30-sample statistic at typical, so it is not judged on these single nominal runs.

Read access is set mostly by the read wordline's high time. At the access bench's code 16 it is 5.60 to 5.62 ns at
both slow crossings, 5.14 ns at the fast process at 1.62 V and 4.77 ns at 1.98 V.

In the level runs the slow process with high resistance and capacitance gives the narrowest window (250 mV). Low
resistance and capacitance widen it to 295 mV, because a one discharges the lighter RBL 113 mV further (0.914 V
against 1.027 V), while a zero droops only 68 mV further (1.209 V against 1.277 V). At both fast crossings a held
one falls below the code-0 tap, so the window is the zero less that tap (427 mV at 1.62 V, 615 mV at 1.98 V). The
trim rule gives codes 14, 8, 10 and 10, inside the range of codes 6 to 17 that the whole signoff run trims to at
the corners of the limits file. The level figures are compared by hand with the limits of the project's level rows,
because those rows name the ``pattern_trim`` bench, whose level run ``benches/levels.py`` repeats without the
pattern run that follows it.

Two results lie at or past an edge:

- At ff_hot_1v62 the held one in the trip bench sits 11 mV below the code-0 tap. The rule's lowest one-code is 0,
  but the latch in place first reads the one at code 1, so ``trip_error`` is 1 code, at its limit. The level run's
  rule programs code 8 there with 235 mV of rule margin, so trimmed reads are not affected.
- At ss_cold_low_rc the level run reads at the nominal code 9, which is not a trimmed code there, and counts 16
  ones wrong although the latch sees 101 mV in the right sense. Q settles 3.18 ns after the falling clock edge,
  after the run's check at 3 ns. With the access bench at that crossing and 0 C, access is 5.908 ns at the rule's
  code 10 and 6.003 ns at code 9, over the specification's 6 ns (``signoff sim
  signoff/crossings/saurel_crossings.toml access --corner ss_cold_low_rc --at temp=0 --at code=9,10 -j 2 --out
  build/crossings/access_code-ss_cold_low_rc``). At ss_cold its trimmed code 14 gives 5.658 ns (``signoff sim
  signoff/crossings/saurel_crossings.toml access --corner ss_cold --at temp=0 --at code=14,17 -j 2 --out
  build/crossings/access_code-ss_cold``). The cause and a proposed fix are in the note "Late read at a low
  reference code". The read_access row holds code 16 only, and ``make crossings`` exits with an error because of
  the miss at code 9.

The drawn column was run once by ``make crossings`` on commit 5393c38, and those results are not tabled here. There
the trip bench stops at every crossing on a subcircuit that the extracted column no longer contains
(saurel_precharge). At both slow crossings a one leaves RBL only 8 mV (ss_cold) and 44 mV (ss_cold_low_rc) below
REFL at the access bench's code 16, Q does not turn over, and the bench gives no access figure. The level run's
window at ss_cold is 157.5 mV, under level_window's 160 mV.

Not run at the crossings: the pattern, retention, margin, conditions and power benches, the offset bench's 30
mismatch samples, and production trim. The offset bench runs once at each crossing without mismatch.

Results
-------

Figures are from the schematic, and limits are given on the first line of each bench. The specification's rows
are read_access, ladder_current, ladder_bottom and ladder_top. The project's are ladder_settle, trip_error,
vref_release, vref_reconnect, window_lead, level_window, level_one, level_zero and level_zero_drift. The commands
are run from the project's root.

.. list-table::
   :header-rows: 1
   :widths: 8 12 40 40

   * - Bench
     - Corner
     - Figures
     - Command
   * - ``ladder``
     - ss_cold
     - current 19.04 uA (at most 40), bottom 49.63% (at most 50), top 95.56% (at least 95), settle 422 ns (at most 500)
     - ``signoff sim signoff/crossings/saurel_crossings.toml ladder --corner ss_cold -j 2 --out build/crossings/ladder-ss_cold``
   * - ``ladder``
     - ff_hot_1v62
     - current 23.84 uA, bottom 49.63%, top 95.55%, settle 255 ns
     - ``signoff sim signoff/crossings/saurel_crossings.toml ladder --corner ff_hot_1v62 -j 2 --out build/crossings/ladder-ff_hot_1v62``
   * - ``ladder``
     - ss_cold_low_rc
     - current 25.08 uA, bottom 49.63%, top 95.56%, settle 290 ns
     - ``signoff sim signoff/crossings/saurel_crossings.toml ladder --corner ss_cold_low_rc -j 2 --out build/crossings/ladder-ss_cold_low_rc``
   * - ``ladder``
     - ff_hot_high_rc
     - current 22.16 uA, bottom 49.63%, top 95.56%, settle 396 ns
     - ``signoff sim signoff/crossings/saurel_crossings.toml ladder --corner ff_hot_high_rc -j 2 --out build/crossings/ladder-ff_hot_high_rc``
   * - ``offset``
     - ss_cold
     - offset -0.02 mV, resolution 0.560 ns rising and 0.454 ns falling (no row on one nominal run)
     - ``signoff sim signoff/crossings/saurel_crossings.toml offset --corner ss_cold --samples 0 -j 2 --out build/crossings/offset-ss_cold``
   * - ``offset``
     - ff_hot_1v62
     - offset 0.02 mV, resolution 0.421 and 0.358 ns
     - ``signoff sim signoff/crossings/saurel_crossings.toml offset --corner ff_hot_1v62 --samples 0 -j 2 --out build/crossings/offset-ff_hot_1v62``
   * - ``offset``
     - ss_cold_low_rc
     - offset -0.02 mV, resolution 0.560 and 0.454 ns
     - ``signoff sim signoff/crossings/saurel_crossings.toml offset --corner ss_cold_low_rc --samples 0 -j 2 --out build/crossings/offset-ss_cold_low_rc``
   * - ``offset``
     - ff_hot_high_rc
     - offset -0.02 mV, resolution 0.331 and 0.285 ns
     - ``signoff sim signoff/crossings/saurel_crossings.toml offset --corner ff_hot_high_rc --samples 0 -j 2 --out build/crossings/offset-ff_hot_high_rc``
   * - ``access``
     - ss_cold
     - 5.604 ns (at most 6), stretch 4 ns missed
     - ``signoff sim signoff/crossings/saurel_crossings.toml access --corner ss_cold --at temp=0 -j 2 --out build/crossings/access-ss_cold``
   * - ``access``
     - ff_hot_1v62
     - 5.141 ns, stretch missed
     - ``signoff sim signoff/crossings/saurel_crossings.toml access --corner ff_hot_1v62 --at temp=70 -j 2 --out build/crossings/access-ff_hot_1v62``
   * - ``access``
     - ss_cold_low_rc
     - 5.619 ns, stretch missed
     - ``signoff sim signoff/crossings/saurel_crossings.toml access --corner ss_cold_low_rc --at temp=0 -j 2 --out build/crossings/access-ss_cold_low_rc``
   * - ``access``
     - ff_hot_high_rc
     - 4.773 ns, stretch missed
     - ``signoff sim signoff/crossings/saurel_crossings.toml access --corner ff_hot_high_rc --at temp=70 -j 2 --out build/crossings/access-ff_hot_high_rc``
   * - ``trip``
     - ss_cold
     - trip_error 0 codes (at most 1), vref_release 0.004 steps (at most 0.1), vref_reconnect 0.057 steps (at most 0.1), window_lead 1.21 ns (at least 0.45)
     - ``signoff sim signoff/crossings/saurel_crossings.toml trip --corner ss_cold -j 2 --out build/crossings/trip-ss_cold``
   * - ``trip``
     - ff_hot_1v62
     - trip_error 1 code, vref_release 0.008 steps, vref_reconnect 0.085 steps, window_lead 2.06 ns
     - ``signoff sim signoff/crossings/saurel_crossings.toml trip --corner ff_hot_1v62 -j 2 --out build/crossings/trip-ff_hot_1v62``
   * - ``trip``
     - ss_cold_low_rc
     - trip_error 0 codes, vref_release 0.005 steps, vref_reconnect 0.072 steps, window_lead 1.21 ns
     - ``signoff sim signoff/crossings/saurel_crossings.toml trip --corner ss_cold_low_rc -j 2 --out build/crossings/trip-ss_cold_low_rc``
   * - ``trip``
     - ff_hot_high_rc
     - trip_error 0 codes, vref_release 0.006 steps, vref_reconnect 0.068 steps, window_lead 2.68 ns
     - ``signoff sim signoff/crossings/saurel_crossings.toml trip --corner ff_hot_high_rc -j 2 --out build/crossings/trip-ff_hot_high_rc``
   * - ``levels``
     - ss_cold
     - window 250 mV (at least 160), one below top 521 mV (at least 160), zero above bottom 473 mV (at least 160), zero drift 0.99 mV (at most 5), code 14
     - ``signoff sim signoff/crossings/saurel_crossings.toml levels --corner ss_cold -j 2 --out build/crossings/levels-ss_cold``
   * - ``levels``
     - ff_hot_1v62
     - window 427 mV, one below top 802 mV, zero above bottom 427 mV, zero drift 1.34 mV, code 8
     - ``signoff sim signoff/crossings/saurel_crossings.toml levels --corner ff_hot_1v62 -j 2 --out build/crossings/levels-ff_hot_1v62``
   * - ``levels``
     - ss_cold_low_rc
     - window 295 mV, one below top 634 mV, zero above bottom 405 mV, zero drift 1.18 mV, code 10
     - ``signoff sim signoff/crossings/saurel_crossings.toml levels --corner ss_cold_low_rc -j 2 --out build/crossings/levels-ss_cold_low_rc``
   * - ``levels``
     - ff_hot_high_rc
     - window 615 mV, one below top 1076 mV, zero above bottom 615 mV, zero drift 2.23 mV, code 10
     - ``signoff sim signoff/crossings/saurel_crossings.toml levels --corner ff_hot_high_rc -j 2 --out build/crossings/levels-ff_hot_high_rc``
