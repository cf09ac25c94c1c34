# Saurel

Saurel is a 16 x 16 gain-cell eDRAM line-buffer hard macro on SKY130 for an image-sensor readout chip. It holds one row of pixel codes between column readout and compression. Every bit is a 3T gain cell with separate write and read ports, so one row can be written while another is read in the same 20 ns cycle. All 16 sense latches compare their read bitline with a reference set by a 5-bit resistor ladder, and the ladder's code is trimmed in production so that it sits between a held one and a held zero after 5 us of hold.

The supply range is 1.62 to 1.98 V and the temperature range 0 to 70 C.

```
            WA[3:0] WE  D[15:0]                      TRIM[4:0]
               |         |                               |
   +-----------v--+  +---v-----------------+   +---------v---------+
   | write        |  | 16 data latches and |   | 5-bit ladder,     |
   | decoder and  |  | write-bitline       |   | res_high_po, tree |
   | WWLB drivers |  | drivers             |   | and 2 pF decap    |
   +------+-------+  +---+-----------------+   +---------+---------+
          | WWLB[15:0]   | WBL[15:0]                     | VREF
   +------v--------------v-------------------------------v---------+
   | 16 columns: 16 gain cells on RBL and WBL, RBL precharge,      |
   | REFL sampled from VREF, StrongARM latch, output latch         |
   +------^-------------------------------------------+------------+
          | RWL[15:0]                                 | Q[15:0]
   +------+-------+   +-------------------+           v
   | read decoder |<--| clock and timing  |<-- CLK
   | and RWL      |   | SAE, PREB, WEN    |
   | drivers      |   +-------------------+
   +------^-------+
      RA[3:0] RE
```

## Results

Every figure below comes from the whole sign-off run of commit b5ec268, unless a line names another run. That is the clean-clone `.ci/run` pinned to two cores of this machine, whose `make test` runs `signoff run` of `signoff/saurel.toml` and of `signoff/saurel_column.toml`, and it also gives the CI time ("CI time"). The column is drawn, so every bench that includes it simulates its Magic extraction (capacitance only), while the ladder, the read source, the row and write-bitline drivers, the timing and the latch alone of the offset rows are schematics. The Netlist column says which. `signoff sim signoff/saurel.toml BENCH --corner CORNER` repeats a bench at one corner. `signoff/pending` holds no row of either configuration, only the CI time ("CI time"), so a missed row or an uncaught planted fault fails the run. The run ended with SIGNOFF PASS for the macro, its three planted faults caught, and SIGNOFF PASS for the column's own configuration.

| Row | Limit | Figure | Corners | Netlist | Bench |
|---|---|---|---|---|---|
| pattern_typical | 0 bits | 0 errors, 768 bits read | tt | extracted column | `pattern` |
| pattern_trimmed | 0 bits | 0 errors at the worst corner, 512 bits read at each | all five | extracted column | `pattern_trim` |
| retention_5us | 0 bits | 0 errors, margin 268.4 mV | ff_hot | extracted column | `retention` |
| retention_20us (stretch) | 0 bits | 0 errors | ff_hot | extracted column | `retention` |
| read_access | 6 ns | 3.128 ns (0 C), 3.169 ns (70 C) | ss_cold | extracted column | `access` |
| read_access_fast (stretch) | 4 ns | as read_access | ss_cold | extracted column | `access` |
| sa_offset | 30 mV, 3 sigma | -21.76 to 24.20 mV, mean and 3 sigma over 30 samples | tt | schematic latch | `offset` |
| read_margin | 50 mV, 20 samples | 108.1 mV (worst sample) | ff_hot | extracted column | `margin` |
| ladder_current | 40 uA | 29.17 uA | all five | schematic | `ladder` |
| ladder_bottom | 50% | 49.63% | all five | schematic | `ladder` |
| ladder_top | 95% | 95.56% | all five | schematic | `ladder` |
| power | 0.6 mW | 0.4915 mW | tt | extracted column | `power` |
| model_agreement | 10% | 5.895% at the worst corner | all five | extracted column against the model | `model` |
| controller_bench | 0 failures | 0 failures in six parts | tt | controller around the model's typical file | `controller_bench` |
| controller_reset | 0 unknown outputs | 0 | tt | controller | `controller_reset` |
| controller_setup_slack | 0 ns | 0.19 ns (the worse library) | tt | routed controller | `controller_flow` |
| controller_hold_slack | 0 ns | 0.202 ns (the worse library) | tt | routed controller | `controller_flow` |
| controller_route_violations | 0 | 0 | tt | routed controller | `controller_flow` |

The model's agreement at each corner is in the note "Model's read with the wordline closed before the strobe". The controller's flow took 309 s of the run on one thread.

The model's records, too long for CI, are "Window and margin against hold time" (`make model-hold`) and "Production trim of a thousand parts" (`make model-trim`). At ff_hot and the code that the rule gives after 5 us, the margin goes from 309.6 mV after 1 us of hold to 277.0 mV after 100 us, and 0 bits are read wrong after 100 us. The production trim of a thousand parts with cell and latch mismatch passes 993 parts at codes 24 to 28, with a worst margin of 0.9 mV at the search conditions. The cells' spread in that record is fitted with every cell stepped alike, which leaves the ones 43% more spread than in the margin samples of 1b4c64c that it was fitted to, so its yield and margins are on the pessimistic side.

The pattern checks Q 3 ns after the falling clock edge, and the read's timing is under "Operation". The power row reads the supply current alone. Its split by block comes from `make power-split` on the schematic of 1b4c64c, where the wiring of the drawn column is missing: 0.042 mW for the ladder, 0.027 mW for the read bitlines, 0.019 mW for the write bitlines, 0.135 mW for the sense amplifiers and 0.121 mW for the rest, the read source included, 0.345 mW in all.

The project's own rows, at every corner unless named (the wbl_toggle rows run at ss_cold and sf_hot, and the conditions rows at ss_cold, sf_hot and fs_hot):

| Row | Limit | Worst figure | Netlist | Bench |
|---|---|---|---|---|
| pattern_rows, a word of its own in every row | 0 bits | 0 errors (tt) | extracted column | `pattern` |
| level_window | 160 mV | 327.6 mV | extracted column | `pattern_trim` |
| level_one, code-31 tap less the highest one | 160 mV | 327.6 mV | extracted column | `pattern_trim` |
| level_zero, lowest zero less the code-0 tap | 160 mV | 711.8 mV | extracted column | `pattern_trim` |
| level_zero_drift, RWL down to SAE | 5 mV | 1.054 mV | extracted column | `pattern_trim` |
| static_trim_errors, one code over supply and temperature | 0 bits | 0 errors | extracted column | `conditions` |
| static_trim_margin | 50 mV | 166.8 mV | extracted column | `conditions` |
| ladder_settle, a quarter step | 500 ns | 422.2 ns | schematic | `ladder` |
| trip_error, the rule against the latch in place | 1 code | 1 code | extracted column | `trip` |
| vref_release | 0.1 step | 0.0078 step | extracted column | `trip` |
| vref_reconnect | 0.1 step | 0.091 step | extracted column | `trip` |
| window_lead | 0.45 ns | 1.477 ns | extracted column | `trip` |
| sa_offset_refl_low, inputs at 0.585 of the supply | 30 mV, 3 sigma | -17.93 to 19.16 mV, mean and 3 sigma over 30 samples (tt) | schematic latch | `offset` |
| sa_offset_refl_high, inputs at 0.748 of the supply | 30 mV, 3 sigma | -20.28 to 22.63 mV, mean and 3 sigma over 30 samples (tt) | schematic latch | `offset` |
| wbl_toggle_shift, REFL less RBL with WBL toggling against WBL still | 0.333 step | 0.1213 step | extracted column | `wbl_toggle` |
| wbl_toggle_errors, reads with WBL toggling | 0 bits | 0 errors | extracted column | `wbl_toggle` |
| readsource_peaking, the follower's closed-loop peaking with no read current | 1 dB | 0.238 dB | schematic | `readsource` |
| model_agreement_mixed, a one and a zero in a word with a single one and in the checkerboard | 10% | 5.848% at the worst corner | extracted column against the model | `model` |
| refl_coupling, REFL's change while RBL discharges with a one | 0.333 step | 0.141 step | extracted column alone | `coupling` of `signoff/saurel_column.toml` |

The trim rule's level runs, 5 us of hold with D at the complement, read at the untrimmed code 20, RBL just before SAE, in the same run (`pattern_trim`):

| Corner | Held one (V) | Held zero (V) | VREF0 (V) | VREF31 (V) | Window (mV) | Code | Rule margin (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1.2643 | 1.7896 | 0.8927 | 1.7196 | 455.3 | 22 | 213.1 |
| ss_cold | 1.1152 | 1.5151 | 0.8033 | 1.5477 | 399.9 | 21 | 190.5 |
| ff_hot | 1.3222 | 1.9932 | 0.9823 | 1.8917 | 569.5 | 21 | 273.0 |
| sf_hot | 1.2233 | 1.9537 | 0.9822 | 1.8917 | 668.4 | 20 | 342.3 |
| fs_hot | 1.2201 | 1.6263 | 0.8033 | 1.5477 | 327.6 | 24 | 158.3 |

The level runs hold and read rows 0 and 15 only, so in each corner and sample the trim rule sees 32 of the 256 cells. The margin bench reads rows 1 and 14 at the trimmed code, so read_margin sees 32 more. The other 192 cells of a sample are neither trimmed on nor read after a hold.

The production trim (`conditions`) programs code 22 at ss, 18 at sf and 24 at fs, then reads held ones and zeros with that code at 1.62 and 1.98 V, 0 and 70 C, with 0 bits wrong and a worst margin of 166.8 mV. One code serves the whole range because a held zero's storage device, with its source on the read source, is nearly off, so its RBL stays near the precharge, which is a share of the supply like the ladder's taps.

## Use

The two commands are the main job, which writes and reads the pattern on the whole macro at typical, and the tests:

```
make pattern
make test
```

`make test` draws the column, runs pytest, then `signoff run` on each configuration in `signoff/`. `make bench BENCH=ladder CORNER=ss_cold` runs one bench at one corner, and `make models` cuts one model file a corner from the installed kit into `build/models/`. `make layout` draws the column into `build/layout/`, as every target that simulates does first, `make crossings` runs each block's shortest bench at the crossings of the specification's ranges (document "Crossings"), and `make power-split` splits the power row by block on the schematic. `make model-hold` and `make model-trim` run the model's records that are too long for CI (`doc/records/`) on `build/extracted/saurel_column.spice`, which they write first with `signoff extract signoff/saurel_column.toml saurel_column`, and `python3 doc/plots/datasheet.py RUN/pattern_trim` draws the datasheet's plots from a whole run's folder. The plot scripts need matplotlib, which CI does not install.

The project needs `signoff`, its sign-off tool, on the path, with ngspice 45 and its shared library `libngspice.so.0`, Magic, KLayout and Netgen, and the SKY130 kit under `PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on `signoff/pending`, a row each with its reason.

## CI time

The standard machine has two cores and CI is cut off at 120 minutes. Machines of that kind run the same benches up to 1.4 times slower than this one, so `.ci/run` on a clean clone pinned to two cores must finish within 70 minutes here. A clean-clone `.ci/run` of b5ec268, pinned with `taskset -c 0,1` and with an empty HOME, took 9,039 s (150.7 minutes) and ended with exit 0 and SIGNOFF PASS for both configurations, with the model bench at five corners, the controller's bench, reset test and flow, and the four planted faults. The spec check took 7,092 s of it and the faults 1,783 s. The benches used the CPU seconds below, ngspice's own total time in each run's log, summed over the bench's runs (one thread a run). The macro runs give their analysis time, and the decks (`trip`, `access`, `offset`, `wbl_toggle`, `power`, `ladder`, `readsource`, `pattern`) give their elapsed time, because `rusage totalcputime` prints the elapsed time in this ngspice build. The logic benches give their wall time. The pinned run of 1b4c64c, with the same decks, took 6,871 s (114.5 minutes), and each bench here took 1.07 (`conditions`) to 1.49 (`access`) times its CPU time in that run.

| Bench | Runs | CPU s |
|---|---|---|
| `margin` | 20 samples | 3,653 |
| `pattern_trim` | 5 level runs, 5 patterns | 3,426 |
| `conditions` | 18 hold-and-read runs | 1,442 |
| `pattern` | 1 | 817 |
| `trip` | 5 | 1,019 |
| `retention` | 2 | 254 |
| `offset` | 90 samples | 300 |
| `wbl_toggle` | 2 | 393 |
| `power` | 1 | 86 |
| `access` | 2 | 79 |
| `ladder` | 5 | 84 |
| `readsource` | 5 | 78 |
| `model` | 5 corners, 9 block runs, the reference and 2 mixed words each | 185.8, 182.5, 246.1, 241.1 and 186.0 |
| all ngspice | | 12,672 |
| `controller_bench` | Icarus, wall | 230 |
| `controller_flow` | OpenROAD on one thread, wall | 309 |

The run is 80.7 minutes over the bar and past the 120-minute cut-off, so it stands on `signoff/pending` as `ci:pinned_run_minutes`. The model bench and its planted fault took 1,042 and 1,230 s of ngspice time. The cuts below, measured in the note "Whole-macro transients ten times too slow", have not brought the run within 70 minutes.

No row, corner, sample or read is dropped to save time. The corners' patterns in `pattern_trim` end after the inverse has been read, because the row words, read last, find a stuck address bit, and the decoders are logic, so they are read once at typical by `pattern` (row pattern_rows). The hot run of the production trim in `conditions` holds and reads only the ones, because the rule takes no zero from it, while the cold run keeps its ones, because a zero written straight over a fresh one reads lower (note "One trim condition does not hold over supply and temperature"). Each margin sample is read at its trimmed code inside the transient that found the code. The whole-macro runs carry `.options klu`, bypass the evaluation of quiet devices, keep a 100 ps step only around each read, from 0.2 ns after its rising edge (1 ns in the pattern runs) to 5.5 ns after it, and step up to 1 us through the holds of the level runs and margin samples (note "Whole-macro transients ten times too slow").

## Operation

| Port | Direction | Description |
|---|---|---|
| CLK | input | 50 MHz. The rising edge starts a read, and the write follows the falling edge. High time 4.0 ns (3.75 to 4.25 ns) |
| WA[3:0], WE | input | Write row and enable, captured while CLK is high and held from its falling edge |
| D[15:0] | input | Write data, captured with WA at every falling edge, also with WE low, and driven onto WBL in the write window |
| RA[3:0], RE | input | Read row and enable, captured while CLK is low and held from its rising edge |
| Q[15:0] | output | Read data, valid 4.413 ns after the rising edge at the latest (ss_cold), and held until the next cycle's strobe, at least 22.05 ns after the same edge (ff_hot) |
| TRIM[4:0] | input | Static reference code, 0 lowest. The benches read at code 20 before trim, and the trim rule gives 22 at typical on the extracted column |
| VDD, VSS | supply | 1.62 to 1.98 V |

At the rising edge of CLK the read bitlines (RBL) and the reference lines (REFL) are released and the selected read wordline (RWL) rises. The storage devices' sources sit on the read source vrs, which a follower from ladder tap 18 holds a threshold below 0.763 of the supply. A stored one turns its storage device on and discharges RBL well below REFL, while a stored zero, which the pfet write device leaves near its threshold, keeps its storage device nearly off, and RBL stays near the precharge. The timing block closes the read decoder's window 7 delay stages after the rising edge, so RWL falls and RBL is frozen, and SAE fires each column's StrongARM latch against its own REFL 4 stages later, 11 stages after the edge. The output latch then drives Q. The delay stages slow with the cells at low supply and at the slow corner, and neither the strobe nor the access depends on the clock's high time.

Q changes before the falling edge at tt and just after it at ss_cold, so it must not be taken at the falling edge of its own cycle. It stays valid until the strobe of the next cycle, which fires with RE low too.

SAE falls 20 stages after the rising edge and resets the latch. The write window opens 22 stages after the falling edge: RBL is precharged, REFL is reconnected to VREF, the write bitlines take the new data and the selected write wordline stays open until the next rising edge.

Production trim is done at 1.62 V. The ones are written, held 5 us with D at the complement and searched at 70 C with a 3.75 ns clock high time, where a held one sits highest against the ladder, whose taps are fixed fractions of VDD. The zeros are searched the same way at 0 C with a 4.25 ns high time, where a held zero sits lowest. The code is the floor of the mean of the lowest code that reads every one and the highest code that reads every zero, and it then serves the whole supply and temperature range and the 3.75 to 4.25 ns high times (`conditions`).

## Column layout

The column, 16 gain cells with their precharge, REFL and latch, is drawn by `layout/saurel_column.tcl` from the kit's device generators (document "Column layout"). Every bench that includes the column simulates its Magic extraction, capacitance only, through the layout key of `signoff/saurel.toml`, and `signoff/saurel_column.toml` holds the column alone to DRC, LVS and its coupling row. The kit's KLayout deck that signoff's DRC runs has no check of difftap.11 (a P+ tap at least 0.13 um from an n-well). `layout/extra_rules.drc` checks that rule, and pytest runs it on the drawn column and on the planted fault `tests/faults/precharge_pfet_on_row.patch` (`tests/test_layout_rules.py`).

| Figure | Value |
|---|---|
| Width, the column pitch | 6.5 um |
| Height | 57.29 um |
| Cell, the array pitch | 6.5 x 1.655 um (10.76 um2) |
| Area per bit | 23.31 um2 |
| Wiring on RBL and REFL | 11.55 and 6.99 fF |
| RBL-to-REFL coupling | 0.222 fF |

The figures are those of the document "Column layout", section "Figures" (sums of the extracted capacitors on each net). RBL carries no capacitor, and REFL's 2.65 by 2.65 um MIM capacitor lumps the load that RBL takes from the array.

![column layout](doc/column_layout.png)

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block. `saurel_macro.spice` is typed out by `cells/make_macro.py` |
| `layout/` | The column's Magic script, the script that plots it and the KLayout rules that signoff's DRC deck leaves out |
| `benches/` | ngspice decks. `pattern.sp` is typed out by `saurel/pattern.py`. `column_loads.spice` holds the loads of the fifteen columns that the one-column decks leave out. The model's block runs take only the macro top's wire and the load on vrs from it, and copy the currents of the columns that they simulate into every other shared net. `schematic/` holds the power split, which reads devices inside the column |
| `saurel/` | Measurement code, the trim rule, corner models and the command benches |
| `model/` | The real-number SystemVerilog model and its typical parameter file, written by `python3 -m saurel.modelruns params` |
| `rtl/` | The trim controller, synthesisable SystemVerilog. Its bench and reset test are in `benches/` |
| `flow/` | The controller's OpenROAD flow: `flow/trimctl.py`, its configuration and constraints |
| `tests/` | pytest, with the project's inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | The locked limits, the configurations of the macro and of the drawn column, and the pending list. `crossings/` and `schematic/` hold configurations for runs outside CI |
| `doc/` | The design review table, the column layout, the crossings, the design notes and, in `records/`, the model's records |
