Crossings
=========

The corners of the limits file pair each process with the supply, temperature and passives that usually go
with it. The specification's ranges also allow the crossings below, where a slow or fast process meets a supply,
temperature or passive corner that works against it. Each block's shortest bench was run once at each crossing,
outside CI, by ``make crossings`` on the design of commit 685a25a. That design predates the read source and the
present cell: its 0.55/8 um storage devices had their sources at ground in a 13.5 um column, and its strobe
followed the read wordline's fall after the falling clock edge. The runs below were not repeated on the read
source, the 0.55/0.5 um storage device, the 6.5 um column or the strobe inside the wordline pulse, so none of
their figures describes the present circuit. Every bench that contains the column simulated the Magic
extraction of the column drawn then. The ladder, the timing chain, the row drivers, the write bitline drivers
and the separate sense amplifiers of the offset and trip benches were schematics.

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
Because the other blocks have no layout, ``signoff sim`` marks every row "on the schematic", although the column's
netlist in each run folder is the extraction.

Behaviour
---------

On the read path of 685a25a every block worked at every crossing. This is not a statement about the present
circuit. In the runs of the results table every row held at every crossing, and the stretch row on read access
(4 ns) was missed at all four. In that run ``make crossings`` still took access at ss_cold_low_rc at the nominal
code 9 of that design, where read_access was missed, and exited with an error. The target now also runs the read
source's bench at each crossing and takes access at codes 19, 22 and 25 at the slow crossings, and it has not
been run on the present circuit.

The ladder's taps are ratios of identical units, so code 0 stays at 49.63% and code 31 at 95.56% of the supply at
every crossing. Its current is highest with low resistance (25.1 uA at ss_cold_low_rc), and its settling is slowest
with high resistance at 1.62 V (422 ns at ss_cold). Its Thevenin resistance there is 31.6 kOhm, above the estimate
of about 20 kOhm in the architecture's ladder budget, and no row holds it.

The latch's nominal offset is 0.02 mV in magnitude at the slow crossings, 2.12 mV at ff_hot_1v62 and 0.27 mV at
ff_hot_high_rc. The pull-ups of q and qb hang on the latch's outputs with their drains on the output latch, so its
previous state moves the trip point a little where the pfets are fast. The resolution time is slowest at the slow
process and 0 C (0.424 ns rising and 0.401 ns falling) and fastest at the fast process at 1.98 V (0.264 and
0.251 ns). The passives do not move it, because the bench drives the latch through plain source resistors and load
capacitors, which the passive corners do not scale. At ss_cold_low_rc the resolution time grows to 0.558 ns at a
1.05 V common mode and 0.752 ns at 0.95 V. The sense-amplifier offset rows are 30-sample statistics, so they are
not judged on these single nominal runs.

Read access is measured from the rise of RWL, so it is RWL's high time plus the time from its fall to Q. At the
access bench's code 16 the high time is 3.71 ns at both slow crossings, 3.82 ns at ff_hot_1v62 and 3.89 ns at
ff_hot_high_rc. From RWL's fall to Q the read takes 1.43 ns at ss_cold, 1.46 ns at ss_cold_low_rc, 1.02 ns at
ff_hot_1v62 and 0.62 ns at ff_hot_high_rc. SAE follows the fall of RWL by 0.55 ns at the slow crossings, 0.42 ns
at ff_hot_1v62 and 0.26 ns at ff_hot_high_rc (half-supply crossings). A zero reads in 4.99 to 5.05 ns at the slow
crossings.

In the level runs the slow process with high resistance and capacitance gives the narrowest window (197.1 mV).
Low resistance and capacitance widen it to 211.4 mV, because a held one discharges RBL 44.6 mV further (0.998 V
against 1.043 V), while a held zero droops only 30.2 mV further (1.210 V against 1.240 V). At ff_hot_1v62 the
window is the held zero less the held one (362.2 mV). At ff_hot_high_rc a held one falls below the code-0 tap
(0.815 V against 0.983 V), so the window is the zero less that tap (522.9 mV). A held zero moves at most 4.26 mV
between the fall of RWL and SAE, at ff_hot_high_rc. The trim rule gives codes 14, 9, 12 and 8 in the order of the
corner table, inside codes 6 to 17, the lowest and highest trimmed references at which the rows
sa_offset_refl_low and sa_offset_refl_high hold the latch. The level figures are compared by hand with the limits
of the project's level rows, because those rows name the ``pattern_trim`` bench, whose level run
``benches/levels.py`` repeats without the pattern run that follows it.

Three results lie at or past an edge:

- trip_error is 1 code, at its limit, at every crossing but ss_cold. The latch in place first reads the one a code
  above the rule's lowest one-code at ss_cold_low_rc (11 against 10), and still reads the zero a code above the
  rule's highest zero-code at ff_hot_1v62 (18 against 17), ss_cold_low_rc (18 against 17) and ff_hot_high_rc (19
  against 18). The level
  runs' rule margins there are 171.7, 93.6 and 288.2 mV, against a code step of 24 mV at 1.62 V and 29.3 mV at
  1.98 V. vref_reconnect reaches 0.095 steps at ff_hot_1v62, against its limit of 0.1.
- The level runs read at the nominal code 9, which is not a trimmed code at either slow crossing. At ss_cold code
  9 lies below the rule's lowest one-code (10), and all 32 held ones read as zeros. At ss_cold_low_rc code 9 is
  the rule's lowest one-code, and 16 of the 32 held ones are counted wrong.
- Read access at ss_cold_low_rc and 0 C grows as the code falls, because a held one then has less overdrive at
  the latch. At code 12, which the level run's rule gives at this crossing, and at codes 11 and 10 below it, the
  read takes 5.502, 5.631 and 5.800 ns. At the nominal code 9 it takes 6.200 ns, past the specification's 6 ns,
  but as above no trimmed part reads at that code there. On commit 70b63be, before the latch was made faster
  (note "Output latched late at ss_cold after trim"), codes 9 to 11 took 6.557 to 6.002 ns. At ss_cold the rule's
  code 14 gives 5.272 ns.

``make crossings`` runs each block's shortest bench only. The pattern, retention, margin, conditions and power
benches were not run at the crossings, nor the offset bench's 30 mismatch samples, nor production trim. The offset
bench runs once at each crossing without mismatch. Because production trim was not run, the codes that it would
program at the crossings are not known, and the codes above are the level runs' rule codes.

Results
-------

Figures are from the run on commit 685a25a, before the read source and the present cell, with the column
extracted and the other blocks as schematics. The commands are those of the target at that commit. Limits
are given on the first line of each bench. The specification's rows are read_access, the stretch row
read_access_fast, ladder_current, ladder_bottom and ladder_top. The project's are ladder_settle, trip_error,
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
     - current 23.84 uA, bottom 49.63%, top 95.56%, settle 255 ns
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
     - offset -0.02 mV, resolution 0.424 ns rising and 0.401 ns falling (no row on one nominal run)
     - ``signoff sim signoff/crossings/saurel_crossings.toml offset --corner ss_cold --samples 0 -j 2 --out build/crossings/offset-ss_cold``
   * - ``offset``
     - ff_hot_1v62
     - offset -2.12 mV, resolution 0.307 and 0.299 ns
     - ``signoff sim signoff/crossings/saurel_crossings.toml offset --corner ff_hot_1v62 --samples 0 -j 2 --out build/crossings/offset-ff_hot_1v62``
   * - ``offset``
     - ss_cold_low_rc
     - offset -0.02 mV, resolution 0.424 and 0.401 ns
     - ``signoff sim signoff/crossings/saurel_crossings.toml offset --corner ss_cold_low_rc --samples 0 -j 2 --out build/crossings/offset-ss_cold_low_rc``
   * - ``offset``
     - ff_hot_high_rc
     - offset 0.27 mV, resolution 0.264 and 0.251 ns
     - ``signoff sim signoff/crossings/saurel_crossings.toml offset --corner ff_hot_high_rc --samples 0 -j 2 --out build/crossings/offset-ff_hot_high_rc``
   * - ``offset``
     - ss_cold_low_rc
     - resolution 0.752, 0.558 and 0.424 ns rising and 0.706, 0.527 and 0.401 ns falling at a common mode of 0.95, 1.05 and 1.3 V
     - ``signoff sim signoff/crossings/saurel_crossings.toml offset --corner ss_cold_low_rc --samples 0 --at rescm=0.95,1.05,1.3 -j 2 --out build/crossings/offset_cm-ss_cold_low_rc``
   * - ``access``
     - ss_cold
     - 5.142 ns at code 16 (at most 6), stretch 4 ns missed
     - ``signoff sim signoff/crossings/saurel_crossings.toml access --corner ss_cold --at temp=0 -j 2 --out build/crossings/access-ss_cold``
   * - ``access``
     - ff_hot_1v62
     - 4.837 ns, stretch missed
     - ``signoff sim signoff/crossings/saurel_crossings.toml access --corner ff_hot_1v62 --at temp=70 -j 2 --out build/crossings/access-ff_hot_1v62``
   * - ``access``
     - ss_cold_low_rc
     - 5.171 ns, stretch missed
     - ``signoff sim signoff/crossings/saurel_crossings.toml access --corner ss_cold_low_rc --at temp=0 -j 2 --out build/crossings/access-ss_cold_low_rc``
   * - ``access``
     - ff_hot_high_rc
     - 4.517 ns, stretch missed
     - ``signoff sim signoff/crossings/saurel_crossings.toml access --corner ff_hot_high_rc --at temp=70 -j 2 --out build/crossings/access-ff_hot_high_rc``
   * - ``access``
     - ss_cold_low_rc
     - 5.800 ns at code 10, 5.631 ns at code 11 and 5.502 ns at code 12, stretch missed at all three
     - ``signoff sim signoff/crossings/saurel_crossings.toml access --corner ss_cold_low_rc --at temp=0 --at code=10,11,12 -j 2 --out build/crossings/access_code-ss_cold_low_rc``
   * - ``access``
     - ss_cold_low_rc
     - 6.200 ns at the nominal code 9, missed (a further run, not part of ``make crossings``)
     - ``signoff sim signoff/crossings/saurel_crossings.toml access --corner ss_cold_low_rc --at temp=0 --at code=9 -j 1 --out build/crossings/access_code9-ss_cold_low_rc``
   * - ``access``
     - ss_cold
     - 5.272 ns at code 14 and 5.091 ns at code 17, stretch missed at both
     - ``signoff sim signoff/crossings/saurel_crossings.toml access --corner ss_cold --at temp=0 --at code=14,17 -j 2 --out build/crossings/access_code-ss_cold``
   * - ``trip``
     - ss_cold
     - trip_error 0 codes (at most 1), vref_release 0.005 steps (at most 0.1), vref_reconnect 0.065 steps (at most 0.1), window_lead 1.21 ns (at least 0.45)
     - ``signoff sim signoff/crossings/saurel_crossings.toml trip --corner ss_cold -j 2 --out build/crossings/trip-ss_cold``
   * - ``trip``
     - ff_hot_1v62
     - trip_error 1 code, vref_release 0.009 steps, vref_reconnect 0.095 steps, window_lead 2.06 ns
     - ``signoff sim signoff/crossings/saurel_crossings.toml trip --corner ff_hot_1v62 -j 2 --out build/crossings/trip-ff_hot_1v62``
   * - ``trip``
     - ss_cold_low_rc
     - trip_error 1 code, vref_release 0.006 steps, vref_reconnect 0.081 steps, window_lead 1.21 ns
     - ``signoff sim signoff/crossings/saurel_crossings.toml trip --corner ss_cold_low_rc -j 2 --out build/crossings/trip-ss_cold_low_rc``
   * - ``trip``
     - ff_hot_high_rc
     - trip_error 1 code, vref_release 0.007 steps, vref_reconnect 0.078 steps, window_lead 2.68 ns
     - ``signoff sim signoff/crossings/saurel_crossings.toml trip --corner ff_hot_high_rc -j 2 --out build/crossings/trip-ff_hot_high_rc``
   * - ``levels``
     - ss_cold
     - window 197.1 mV (at least 160), one below top 505.1 mV (at least 160), zero above bottom 436.0 mV (at least 160), zero drift 3.01 mV (at most 5), code 14, 32 errors at code 9
     - ``signoff sim signoff/crossings/saurel_crossings.toml levels --corner ss_cold -j 2 --out build/crossings/levels-ss_cold``
   * - ``levels``
     - ff_hot_1v62
     - window 362.2 mV, one below top 699.7 mV, zero above bottom 406.4 mV, zero drift 3.39 mV, code 9, no errors
     - ``signoff sim signoff/crossings/saurel_crossings.toml levels --corner ff_hot_1v62 -j 2 --out build/crossings/levels-ff_hot_1v62``
   * - ``levels``
     - ss_cold_low_rc
     - window 211.4 mV, one below top 549.7 mV, zero above bottom 405.8 mV, zero drift 3.24 mV, code 12, 16 errors at code 9
     - ``signoff sim signoff/crossings/saurel_crossings.toml levels --corner ss_cold_low_rc -j 2 --out build/crossings/levels-ss_cold_low_rc``
   * - ``levels``
     - ff_hot_high_rc
     - window 522.9 mV, one below top 1076.8 mV, zero above bottom 522.9 mV, zero drift 4.26 mV, code 8, no errors
     - ``signoff sim signoff/crossings/saurel_crossings.toml levels --corner ff_hot_high_rc -j 2 --out build/crossings/levels-ff_hot_high_rc``
