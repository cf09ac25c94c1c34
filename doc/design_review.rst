Design review
=============

This table follows each finding of the architecture's design review and of the second review of the plan
through the circuit. A run named here is one of the signoff benches of ``signoff/saurel.toml``, and its
figures are in the README's results table. A finding that belongs to the 64-row array, which is not built,
has no test yet.

Architecture review
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 32 30

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - S1
     - The latch's kickback pulls a floating RBL by 0.2 to 0.35 V while VREF barely moves, so a zero with
       125 mV of margin reads as a one.
     - serious
     - Each column compares RBL with its own REFL, sampled from VREF through a transmission gate during
       precharge. REFL is a short line beside the latch with a MIM capacitor (2.65 by 2.65 um) that lumps the
       load RBL takes from the array, so the two lines carry 27.88 and 27.77 fF at tt (extracted, document
       "Column layout"). RBL
       carries a dummy of the REFL sampling gate, so it takes the same kick from it when the lines are
       released. REFL carries no dummy of the precharge pfet, because the trim rule reads RBL
       against the taps and REFL must stay at its tap (``doc/notes/refl-release-offset.md``).
     - ``trip`` (latch in place against a held cell, with the ladder and 15 more latches on VREF, every
       corner) and ``pattern_trim`` (every corner).
   * - S2
     - WBL swings rail to rail while RBL floats and couples 70 to 190 mV onto it.
     - serious
     - The write-bitline driver has a launch latch opened by WEN, which rises only after SAE has fallen, so
       WBL moves with the precharge. In the drawn column WBL runs along the edge, beyond the cells' VDD track
       and vrs, and REFL runs only beside the latch.
     - ``wbl_toggle`` (extracted column at ss_cold and sf_hot, a held one and a held zero read at the
       production code with WBL rising, falling and held at each level, rows ``wbl_toggle_shift`` and
       ``wbl_toggle_errors``). WBL stays within 0.3 mV of its rail until SAE has fallen. ``pattern`` and
       ``pattern_trim`` also toggle every WBL in the cycles that read. The bench has one column, so the
       neighbouring columns' WBLs and the supply bounce of sixteen drivers are not simulated.
   * - S3
     - The code-31 tap clamps the zero search and leaves 33 mV of margin.
     - serious
     - The window is taken as min(V0, VREF31) less max(V1, VREF0), and a held one must fall at least
       160 mV below VREF31.
     - ``tests/test_trim.py`` (the 33 mV known answer in both orders), and the level run of
       ``pattern_trim`` with the project's rows ``level_one``, ``level_zero`` and ``level_window`` at every
       corner.
   * - S4
     - A zero written through the pfet sits at 0.8 to 1.1 V and its storage device pulls RBL below the
       code-0 tap.
     - serious
     - The storage devices' sources sit on the read source vrs, 0.38 to 0.57 V over the corners, which a
       follower from ladder tap 18 holds a threshold below 0.763 of the supply, so a zero's storage device
       is nearly off and its RBL stays within a few percent of the precharge (``doc/notes/read-path-study.md``).
       A one still discharges RBL toward vrs through a 0.55/0.5 storage device.
     - Level run of ``pattern_trim`` (storage-node levels and RBL against both end taps, five corners),
       ``conditions`` at the supply and temperature extremes, and the study's table over the crossings.
   * - S5
     - The skewed corners were swapped, so no corner held the worst zero.
     - serious
     - The limits put sf at 1.98 V and 70 C and fs at 1.62 V and 70 C.
     - Level run of ``pattern_trim``, which prints the highest written zero at each corner
       (1.1742 V at sf_hot, 1.1179 V at ff_hot
       and 1.0062 V at fs_hot, extracted column).
   * - S6
     - A binary search cannot report a row with no valid code and programs code 31 on a failed part.
     - serious
     - The Python rule fails when the weakest one is not below VREF31, the strongest zero not above VREF0,
       or the codes cross. The controller probes code 31 for the ones and code 0 for the zeros first and
       reports a failed part there, and reports crossed codes instead of programming one.
     - ``tests/test_trim.py``, and ``controller_bench``: the controller around the model with a stuck cell
       low and a stuck cell high, a window one code wide at each end and crossed codes, each reported as
       a failed part or programmed as expected.
   * - S7
     - A trim made at one clock high time or with WBL at the written data does not hold for another.
     - serious
     - The strobe fires 11 delay stages after the rising clock edge and the read wordline's window closes
       7 stages after it, so the clock's high time no longer sets a read. CLK is high for 4.0 ns in every
       bench. Every hold drives D, and so every WBL, to the complement of the stored data, and D is captured
       at every falling edge, also with WE low.
     - ``conditions`` trims with ones read at 3.75 ns and zeros at 4.25 ns and reads with that code after
       a 5 us hold at the same high times. It stands in for the pattern at those high times, which is not
       run.
   * - M1
     - RBL was sampled at the CLK edge while RWL was still high, and a zero kept falling 25 to 70 mV.
     - moderate
     - RWL falls first, at the close of the timing's read window 7 delay stages after the rising edge, SAE
       rises four stages later, and the rule samples RBL when SAE crosses 10% of the supply. A first cut of
       the raised read source strobed with RWL still high, and the trip bench found the one's flip four
       codes from the rule (``doc/notes/strobe-inside-wordline.md``).
     - Level run of ``pattern_trim`` prints RBL at RWL fall and before SAE. The project's row
       ``level_zero_drift`` holds a zero's change between the two under 5 mV, and ``trip`` holds the rule
       against the latch in place (``trip_error``).
   * - M2
     - The CPU budget did not follow from its own rates, and a hold without TMAX takes half a million
       points.
     - moderate
     - Holds run with the clock stopped, with steps of up to 1 us in the level runs and margin samples. A
       gated sine on a spare node keeps the step near 100 ps around each read's strobe and latched output,
       because a coarse step let the latch resolve a 49 mV input the wrong way (README, "CI time").
     - CPU seconds of each bench in the README, read from the logs of the whole run pinned to two cores,
       and the review of the CI time below (C1).
   * - M3
     - No VREF capacitor both held the kicks of 16 latches and settled in 500 ns.
     - moderate
     - The kick stays on REFL (S1). The ladder has 2 pF of MIM decoupling, and its Thevenin resistance is
       17.64 to 31.59 kOhm. The lines reconnect 22 delay stages after the falling edge, once the latch reset
       (drains and tail) has returned the charge that the strobe drew. The largest dip when they reconnect is
       0.091 of a step on the extracted column (whole run of b5ec268, note "VREF dip when the
       reference lines reconnect"). VREF is back within a tenth of a step when the lines are released for the read.
     - ``ladder`` with the project's row ``ladder_settle`` (a quarter step within 500 ns), and ``trip``
       with the rows ``vref_reconnect`` and ``vref_release``.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 32 30

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - Each corner was trimmed at its own supply and temperature, but a shipped part has one static code.
     - serious
     - Production trim searches the ones at 1.62 V and 70 C with a 3.75 ns clock high time and the zeros
       at 1.62 V and 0 C with 4.25 ns, as the README states, because the held one sits highest against
       the ladder when hot and the held zero lowest when cold. A trim at 1.80 V and 27 C left 17.9 mV of
       margin at fs, and one at 1.62 V and 70 C alone read 32 zeros wrong at ss
       (``doc/notes/production-trim.md``).
     - ``conditions``: trimmed so at the ss, sf and fs processes, then held 5 us and read with the same
       code at 1.62 V and 1.98 V, 0 C and 70 C, rows ``static_trim_errors`` and ``static_trim_margin``.
       On the extracted column both rows are met with the raised read source (note "One trim code over
       supply on the drawn column").
   * - R2
     - The trim controller searched and verified one row, but the code serves all 16.
     - serious
     - The controller reads all 16 rows at every probe of both searches, and its final check writes, holds
       and reads every row with ones and with zeros at the programmed code. The transistor rule takes the
       worst level of every cell it simulates.
     - ``controller_bench``, whose stuck cells lie in one row.
   * - R3
     - A checkerboard has two row words, so a stuck read or write address bit still gives zero errors.
     - serious
     - The pattern writes a word of its own into every row before any of them is read, and reads them
       after every other row has been written since. The row errors are a project row.
     - ``pattern`` (row ``pattern_rows``), and ``tests/test_pattern.py``, which plants every stuck
       address bit in a behavioural macro.
   * - R4
     - REFL runs beside RBL and falls with a one, which eats the window, while margin was taken against
       ladder taps.
     - serious
     - REFL no longer runs along the array. Where it meets RBL beside the latch a VSS track lies between
       them, which leaves 0.222 fF of coupling (extracted). The ``margin`` and ``retention`` benches measure
       margin as REFL less RBL at the latch just before SAE rises, so any coupling shows.
     - ``margin`` and ``conditions`` on the extracted column, and the column's own row ``refl_coupling``
       with the layout fault ``column_shield_half`` (L4).
   * - R5
     - The allowed 3.75 to 4.25 ns clock high time can use up the margin of a code trimmed at 4.0 ns.
     - serious
     - The strobe no longer follows the falling edge (S7). The trim still reads its ones at 3.75 ns and its
       zeros at 4.25 ns, and the held reads of ``conditions`` use the same high times. The precharge window
       opens only once a tap that is still high at the falling edge has fallen
       (``doc/notes/window-race.md``).
     - ``conditions``, and ``trip`` with the project's row ``window_lead``. The pattern is not run at
       3.75 or 4.25 ns.

Review of the layout, model and controller plan
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 32 30

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - C1
     - The first whole run took 16,077 CPU seconds, about 134 minutes on the standard two cores, past
       the 120 minute cut-off of CI.
     - serious
     - Fine steps only around each read, steps of up to 1 us through the holds, bypass of quiet devices,
       runs that end after the last strobe, patterns at the corners that end after the inverse, and each
       margin sample read at its trimmed code inside the transient that found the code. No row, corner,
       sample or read was dropped. The pinned run of b5ec268 still took 150.7 minutes against the 70
       that this machine allows (114.5 minutes for the same decks at 1b4c64c), and stands on
       ``signoff/pending``.
     - The wall time of ``.ci/run`` pinned to two cores and each bench's CPU seconds (README, "CI time").
   * - C2
     - The offset bench holds the latch at 0.8 of the supply, while a trimmed REFL sits at 0.585 to 0.748
       of it (codes 6 to 17).
     - moderate
     - Two project rows repeat the 30-sample offset at the lowest and highest trimmed reference.
     - ``sa_offset_refl_low`` and ``sa_offset_refl_high``.
   * - C3
     - The level runs hold rows 0 and 15 only, so the trim rule sees 32 of the 256 cells of a sample.
     - moderate
     - None in CI. The margin bench reads rows 1 and 14 at the trimmed code, so the read_margin row sees
       another 32 cells, and the other 192 cells of a sample are neither trimmed on nor read after a
       hold. Each further pair of rows costs a whole-macro hold per sample.
     - Not covered on transistors. The model's record of a thousand trimmed parts draws every cell of each
       part (``make model-trim``).
   * - L1
     - Extraction renames the nets that the benches probe, and renumbers the devices that the power
       deck read.
     - serious
     - The storage nodes are column nets (sn0 to sn15), and every probe inside the column reads a net
       of the column itself, labelled on metal (rbl, refl, sn0 to sn15). The power row reads the supply
       current alone, and its split by block is a schematic run (``make power-split``).
     - ``tests/test_probes.py`` (both spellings of every probe), and the whole run with the column's
       layout key.
   * - L2
     - The model's RBL capacitance misses the junctions and gates on the node.
     - serious
     - The model takes RBL's and REFL's effective capacitance from a 3 uA current step into the extracted
       column at the same corner, so the junctions and gates on the lines are in it.
     - ``model`` (model_agreement at every corner, note "Model's read with the wordline closed before the
       strobe").
   * - L3
     - The listed savings could not bring the CPU budget within the planned 8,000 seconds.
     - serious
     - As C1, with the bar taken as the pinned two-core run.
     - As C1.
   * - L4
     - 0.3 fF of RBL-to-REFL coupling moves REFL by over a third of a code step at ff_hot.
     - serious
     - The drawn column has 0.222 fF, all of it beside the latch, where REFL meets RBL with a VSS track
       between them (``doc/notes/pair-refl-coupling.md``).
     - The column's row ``refl_coupling`` at tt, ss_cold and ff_hot, and the layout fault
       ``column_shield_half``, which cuts the VSS track short and is caught.
   * - L5
     - The cross-coupled nfets cannot be split into equal units at characterized sizes.
     - moderate
     - The input pair alone is common-centroid. The cross-coupled nfets and pfets are drawn
       mirror-symmetric, each on a diffusion of its own with end dummies whose gates are tied off, and
       those dummies are in the schematic.
     - LVS of the column (``signoff run signoff/saurel_column.toml``) and the offset rows.

Review of the read path and the 64-row plan
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 32 30

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - A 64-cell bitline of the 0.55/8 cell separates a one from a zero at 18 mV/ns at ss_cold, 1.62 V, and
       cannot give 160 mV within the cycle.
     - serious
     - The storage device is 0.55/0.5 on the raised read source, so a zero is nearly off and a one conducts
       several times more. The 64-row array needs at least 78 mV/ns.
     - The read-path study (``doc/notes/read-path-study.md``), 64-cell bitline at ss_cold and fs_hot, 1.62 V.
   * - R2
     - The 64-row column on the old cell is larger than the latch register file.
     - serious
     - The cell is 6.5 by 1.655 um (10.76 um\ :sup:`2`) and the column 23.31 um\ :sup:`2` a bit (lvs
       area of ``signoff/saurel_column.toml``). With 64 rows the column would be about 13.9 um\ :sup:`2`
       a bit before the replica column.
     - The column's configuration, lvs figure ``saurel_column.area_um2``.
   * - R3
     - The 64-row array's bitlines push power over 0.6 mW.
     - serious
     - The new RBL has no MIM capacitor and a 1.655 um cell pitch, so 64 cells carry about 1.3 times the
       old 16-cell line's capacitance, and WBL about 1.4 times (estimates from the drawn cell's pitch in
       ``doc/notes/read-path-study.md``). The 16-row macro's power is in the README.
     - ``power`` (the 16-row macro). The 64-row power table waits for the array.
   * - R4
     - Refresh writes the host's D into the refreshed row and overwrites Q.
     - serious
     - Belongs to the 64-row array, which is not built.
     - None yet.
   * - R5
     - CI cannot carry both macros as first planned.
     - serious
     - Belongs to the 64-row array. The 16-row run's time is in the README.
     - None yet.
   * - R6
     - The scheduler had no reset, refresh could run during trim, and refresh writes back a misread.
     - lesser
     - Belongs to the 64-row array. A refresh is only as good as the read margin, so static_trim_margin,
       met by the raised read source, is a condition of refresh.
     - ``conditions`` (static_trim_margin). The rest waits for the 64-row array.
   * - R7
     - The model ignored vrs, so a one read as in a word of ones whatever the word (26.8% off at tt).
     - serious
     - The model steps the read source, and its table follows vrs.
     - ``model`` (model_agreement_mixed at every corner).
