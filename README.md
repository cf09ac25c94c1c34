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

Every figure below comes from one whole `.ci/run` in a clean clone of commit 978be5c, pinned to two cores (`taskset -c 0,1`) with an empty HOME, unless a line names another run. The column is drawn, so every bench that includes it simulates its Magic extraction (capacitance only), while the ladder, the row and write-bitline drivers, the timing and the latch alone of the offset rows are schematics. The Netlist column says which. `signoff sim signoff/saurel.toml BENCH --corner CORNER` repeats a bench at one corner. That run ended with exit 0 after 5,337 s, SIGNOFF OPEN for the macro, where static_trim_margin is the one open row, unmet and recorded as out of reach, with its three planted faults caught, and SIGNOFF PASS for the column's own configuration. Its transistor figures are those of the run of d4fa8fb to the last digit, and those of the run of 633fcad except read_margin (223.3 mV against 224.5 mV), which moved with the margin samples' faster solver setting (see "CI time"). The commit after it lists the model bench's blocks in `cell` and adds the model's records and the datasheet.

| Row | Limit | Figure | Corners | Netlist | Bench |
|---|---|---|---|---|---|
| pattern_typical | 0 bits | 0 errors, 768 bits read | tt | extracted column | `pattern` |
| pattern_trimmed | 0 bits | 0 errors at every corner, 512 bits read at each | all five | extracted column | `pattern_trim` |
| retention_5us | 0 bits | 0 errors, margin 248.9 mV | ff_hot | extracted column | `retention` |
| retention_20us (stretch) | 0 bits | 0 errors | ff_hot | extracted column | `retention` |
| read_access | 6 ns | 5.142 ns (0 C), 5.223 ns (70 C) | ss_cold | extracted column | `access` |
| read_access_fast (stretch) | 4 ns | missed, as above | ss_cold | extracted column | `access` |
| sa_offset | 30 mV, 3 sigma | 22.8 mV over 30 samples | tt | schematic latch | `offset` |
| read_margin | 50 mV, 20 samples | 223.3 mV (worst sample) | ff_hot | extracted column | `margin` |
| ladder_current | 40 uA | 29.2 uA | ff_hot worst | schematic | `ladder` |
| ladder_bottom | 50% | 49.63% | all five | schematic | `ladder` |
| ladder_top | 95% | 95.56% | all five | schematic | `ladder` |
| power | 0.6 mW | 0.526 mW | tt | extracted column | `power` |
| model_agreement | 10% | 2.90% (ss_cold), 0.68 to 2.33% elsewhere | all five | extracted column against the model | `model` |
| controller_bench | 0 failures | 0 failures in six parts | tt | controller around the model's typical file | `controller_bench` |
| controller_reset | 0 unknown outputs | 0 | tt | controller | `controller_reset` |
| controller_setup_slack | 0 ns | 0.190 ns (slow library) | tt | routed controller | `controller_flow` |
| controller_hold_slack | 0 ns | 0.202 ns (fast library) | tt | routed controller | `controller_flow` |
| controller_route_violations | 0 | 0 | tt | routed controller | `controller_flow` |

The model's agreement at each corner is in `doc/notes/model-agreement.md`. The controller's flow took 181 s of the run on one thread.

The model's records, too long for CI, are in `doc/records/`. At ff_hot and the code that the rule gives after 5 us, the window falls from 486.3 mV after 1 us of hold to 484.0 mV after 100 us, with no bit read wrong (`make model-hold`). The production trim of a thousand parts with typical devices, cell and latch mismatch drawn from the spreads of the margin and offset benches, passes 993 parts, and the seven others have crossed codes (`make model-trim`). It programs code 12 in 948 parts, and the median margin at the search conditions is 14.9 mV, so the window at 1.62 V limits the yield of the trim.

The pattern checks Q 3 ns after the falling clock edge. At ss_cold after trim the latest Q edge comes 2.81 ns after it (2.82 ns on 685a25a, before the pattern runs bypassed quiet devices), since the latch's tail was widened, its cross-coupled nfets shortened, q and qb pulled up straight from the latch and SAE given a third driver (`doc/notes/late-output-ss.md`, pattern_trim at ss_cold in the run of d4fa8fb). The power row reads the supply current alone. Its split by block comes from `make power-split` on the schematic of 0f61b14, where the wiring of the drawn column is missing, so it adds up to 0.370 mW: 0.042 mW for the ladder, 0.051 mW for the read bitlines, 0.032 mW for the write bitlines, 0.130 mW for the sense amplifiers and 0.115 mW for the rest of the periphery, which now holds the third SAE driver.

The project's own rows, at every corner unless named (the wbl_toggle rows run at ss_cold and sf_hot):

| Row | Limit | Worst figure | Netlist | Bench |
|---|---|---|---|---|
| pattern_rows, a word of its own in every row | 0 bits | 0 errors (tt) | extracted column | `pattern` |
| level_window | 160 mV | 197.1 mV (ss_cold) | extracted column | `pattern_trim` |
| level_one, code-31 tap less the highest one | 160 mV | 466.6 mV (fs_hot) | extracted column | `pattern_trim` |
| level_zero, lowest zero less the code-0 tap | 160 mV | 424.3 mV (sf_hot) | extracted column | `pattern_trim` |
| level_zero_drift, RWL fall to SAE | 5 mV | 4.86 mV (ff_hot) | extracted column | `pattern_trim` |
| static_trim_errors, one code over supply and temperature | 0 bits | 0 errors | extracted column | `conditions` |
| static_trim_margin | 50 mV | missed, out of reach: -17.4 mV (sf, 1.98 V, 0 C) | extracted column | `conditions` |
| ladder_settle, a quarter step | 500 ns | 422 ns (ss_cold) | schematic | `ladder` |
| trip_error, the rule against the latch in place | 1 code | 1 code (tt) | extracted column | `trip` |
| vref_release | 0.1 step | 0.010 step (fs_hot) | extracted column | `trip` |
| vref_reconnect | 0.1 step | 0.098 step (ff_hot) | extracted column | `trip` |
| window_lead | 0.45 ns | 1.21 ns (ss_cold) | extracted column | `trip` |
| sa_offset_refl_low, inputs at 0.585 of the supply | 30 mV, 3 sigma | 18.4 mV over 30 samples (tt) | schematic latch | `offset` |
| sa_offset_refl_high, inputs at 0.748 of the supply | 30 mV, 3 sigma | 21.8 mV over 30 samples (tt) | schematic latch | `offset` |
| wbl_toggle_shift, REFL less RBL with WBL toggling against WBL still | 0.333 step | 0.081 step (sf_hot) | extracted column | `wbl_toggle` |
| wbl_toggle_errors, reads with WBL toggling | 0 bits | 0 errors | extracted column | `wbl_toggle` |
| refl_coupling, REFL's change while RBL discharges with a one | 0.333 step | 0.095 step (ff_hot) | extracted column alone | `coupling` of `signoff/saurel_column.toml` |

The trim rule's level runs, 5 us of hold with D at the complement, RBL just before SAE, in the same run (`pattern_trim`):

| Corner | Held one (V) | Held zero (V) | VREF0 (V) | VREF31 (V) | Window (mV) | Code | Rule margin (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0.861 | 1.324 | 0.893 | 1.720 | 431 | 8 | 218 |
| ss_cold | 1.043 | 1.240 | 0.804 | 1.548 | 197 | 14 | 97 |
| ff_hot | 0.745 | 1.465 | 0.983 | 1.892 | 482 | 8 | 247 |
| sf_hot | 0.829 | 1.406 | 0.983 | 1.892 | 424 | 7 | 219 |
| fs_hot | 1.081 | 1.342 | 0.804 | 1.548 | 260 | 17 | 130 |

The level runs hold and read rows 0 and 15 only, so in each corner and sample the trim rule sees 32 of the 256 cells. The margin bench reads rows 1 and 14 at the trimmed code, so read_margin sees 32 more. The other 192 cells of a sample are neither trimmed on nor read after a hold.

The production trim (`conditions`) programs code 16 at ss, 8 at sf and 15 at fs, and every held one and zero then reads right at 1.62 and 1.98 V, 0 and 70 C. The margin at the latch falls to -7.3 mV at ss and -17.4 mV at sf at 1.98 V and 0 C, and to 48.6 mV at fs at 1.62 V and 70 C, so static_trim_margin is missed. A zero written through the pfet sits at a fixed 1.2 to 1.33 V, while the ladder's taps are fractions of the supply, and at ss and sf the held zero at 1.98 V and 0 C and the held one at 1.62 V and 70 C lie within 0.015 of the supply of each other, where one code would need 0.056. Four changes to the procedure and the cell were tried (`doc/notes/static-trim-window.md`). Only a low-threshold write pfet meets the row, and the specification names a pfet_01v8, so the row stands on `signoff/pending` as out of reach.

## Use

The two commands are the main job, which writes and reads the pattern on the whole macro at typical, and the tests:

```
make pattern
make test
```

`make test` draws the column, runs pytest, then `signoff run` on each configuration in `signoff/`. `make bench BENCH=ladder CORNER=ss_cold` runs one bench at one corner, and `make models` cuts one model file a corner from the installed kit into `build/models/`. `make layout` draws the column into `build/layout/`, as every target that simulates does first, `make crossings` runs each block's shortest bench at the crossings of the specification's ranges (`doc/crossings.rst`), and `make power-split` splits the power row by block on the schematic. `make model-hold` and `make model-trim` run the model's records that are too long for CI (`doc/records/`) on `build/extracted/saurel_column.spice`, which they write first with `signoff extract signoff/saurel_column.toml saurel_column`, and `python3 doc/plots/datasheet.py RUN/pattern_trim` draws the datasheet's plots from a whole run's folder. The plot scripts need matplotlib, which CI does not install.

The project needs `signoff`, its sign-off tool, on the path, with ngspice 45 and its shared library `libngspice.so.0`, Magic, KLayout and Netgen, and the SKY130 kit under `PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on `signoff/pending`, a row each with its reason.

## CI time

The standard machine has two cores and CI is cut off at 120 minutes, and the bar for `.ci/run` on a clean clone pinned to two cores is 100 minutes. `.ci/run` in a clean clone of 978be5c, pinned with `taskset -c 0,1` and with an empty HOME, took 5,337 s (89.0 minutes) with the model bench at five corners, the controller's bench, reset test and flow, and the four planted faults, and ended with exit 0. The run of d4fa8fb, before the model and the controller, took 5,018 s (83.6 minutes), and that of 633fcad 6,337 s (105.6 minutes). The benches used the CPU seconds below, ngspice's own total time in each run's log, summed over the bench's runs (one thread a run). The macro runs give their analysis time, and the decks (`trip`, `access`, `offset`, `wbl_toggle`, `power`, `ladder`, `pattern`) give their elapsed time, because `rusage totalcputime` prints the elapsed time in this ngspice build. The logic benches give their wall time.

| Bench | Runs | 633fcad | d4fa8fb | 978be5c |
|---|---|---|---|---|
| `margin` | 20 samples | 3,965 | 3,225 | 3,223 |
| `pattern_trim` | 5 level runs, 5 patterns | 3,929 | 2,776 | 2,506 |
| `conditions` | 18 hold-and-read runs | 1,948 | 1,525 | 1,591 |
| `pattern` | 1 | 698 | 673 | 553 |
| `trip` | 5 | 834 | 573 | 536 |
| `retention` | 2 | 236 | 284 | 272 |
| `offset` | 90 samples | 175 | 164 | 159 |
| `wbl_toggle` | 2 | 105 | 90 | 89 |
| `power` | 1 | 73 | 67 | 68 |
| `access` | 2 | 34 | 42 | 41 |
| `ladder` | 5 | 54 | 51 | 54 |
| `model` | 5 corners, 6 block runs each | | | 257 |
| all ngspice | | 12,052 | 9,470 | 9,347 |
| `controller_bench` | Icarus, wall | | | 134 |
| `controller_flow` | OpenROAD on one thread, wall | | | 182 |

The planted faults of the macro's configuration (the ladder, the model's bit cell and the controller) took 263 s of the run of 978be5c, after the 5,035 s of its benches.

Three changes between the runs of 633fcad and d4fa8fb cut the time, and none drops a row, corner, sample or read:

- The patterns of `pattern_trim` end after the inverse has been read. The row words, read last, find a stuck address bit, and the decoders are logic, so they are read once at typical by `pattern` (row pattern_rows). The checkerboard and inverse reads at every corner are those of the whole pattern, cycle for cycle. This takes 16 of the 65 cycles out of each corner's pattern.
- The hot run of the production trim in `conditions` holds and reads only the ones, because the rule takes no zero from it. The cold run keeps its ones, because a zero written straight over a fresh one reads 15 mV lower (`doc/notes/production-trim.md`).
- The pattern runs and the margin samples bypass the evaluation of quiet devices (ngspice's `bypass`), which took 17.6% off a margin sample and 25% off the first 26 cycles of the pattern at tt, in pairs run side by side. It moved the margin of sample 1 by 0.4 mV and Q's edges by at most 5 ps. The level runs keep the full evaluation, because there bypass moved held levels by up to 3 mV and the zero's drift by 14% (`doc/notes/solver.md`, "Bypass"). read_margin is now 223.3 mV (224.5 mV in the run of 633fcad).

The runs did not share the same conditions, so the bench figures compare only roughly. For about 19 minutes from the 10th minute of the run of 978be5c, a sign-off of the planted faults alone, started on cores 6 and 7, simulated the whole macro before it was stopped. During the first 30 minutes of the run of d4fa8fb, trial runs of the model's block runs (small ngspice decks), Icarus runs and one OpenROAD flow used cores 2 to 7, and for about 20 minutes early in the run of 633fcad three whole-macro runs did. A level run at tt took 104.6 s alone on this machine early on the same day and 127.5 s alone two hours later, so the machine's own speed varies by about a fifth. In the run of d4fa8fb the macro's benches (`spec`) took 4,938 s. Pytest, the layout, the lock check, the planted ladder fault and the column's configuration (DRC, LVS, extraction, its row and the layout fault, about 1 minute) took the rest.

The first cut's whole run took 16,077 CPU seconds on the schematic, about 134 minutes on two cores. The changes below drop no row, corner, sample or read. Each was measured once on this eight-core machine with other runs beside it, so the seconds compare within a line and not across lines.

| Change | Measured on | Before | After |
|---|---|---|---|
| Runs end 4 ns after the last falling edge that reads, not 2 ns after the last cycle | level run, tt, schematic | 3,683 points | 3,270 points |
| The 100 ps step only from each read's rising edge to its latched output, and a 400 ps step through the rest of every cycle | level run, tt, schematic | 3,270 points, 140 s | 2,112 points, 85 s |
| 50 ns in place of 20 ns steps in holds | level run, tt, schematic | 2,112 points, 85 s | 1,817 points, 80 s |
| 100 ns steps in holds | level run, tt, extracted | 1,772 points, 114 s | 1,674 points, 112 s |
| Each margin sample read at its trimmed code inside the transient that found the code | margin sample, tt, schematic | a level run and a held run at the new code, about 174 s each in the first cut | 136 s |
| Pattern runs keep the fine step only from 1 ns before the falling edge to the latched output | pattern, tt, extracted | 750 s | 583 s |
| The zeros written in the cycles that read the held ones | level and margin sequences | 12 and 19 cycles | 10 and 17 cycles, not timed alone |

The level figures moved by at most 0.9 mV with the new steps (held zero 1.3762 V against 1.3771 V, held one the same to 0.01 mV, tt, schematic), and the 100 ns hold step moved none of them by more than 1 uV. The pattern at tt read 0 errors both ways. Fewer saved nodes were not tried: the level runs save RBL, REFL and the two held storage nodes of each column, the taps, the clock, SAE and the held wordlines, which the measures need.

## Operation

| Port | Direction | Description |
|---|---|---|
| CLK | input | 50 MHz. Read while high, strobe after the falling edge, write while low. High time 4.0 ns (3.75 to 4.25 ns) |
| WA[3:0], WE | input | Write row and enable, captured while CLK is high and held from its falling edge |
| D[15:0] | input | Write data, captured with WA at every falling edge, also with WE low, and driven onto WBL after the strobe |
| RA[3:0], RE | input | Read row and enable, captured while CLK is low and held from its rising edge |
| Q[15:0] | output | Read data, valid after the strobe and held until the next strobe |
| TRIM[4:0] | input | Static reference code, 0 lowest. The benches read at code 9 before trim, and the trim rule gives 8 at typical on the extracted column |
| VDD, VSS | supply | 1.62 to 1.98 V |

At the rising edge of CLK the read bitlines (RBL) and the reference lines (REFL) are released and the selected read wordline rises. A stored one discharges RBL well below REFL, and a stored zero, which the pfet write device leaves at 1.1 to 1.35 V, droops it less. RWL falls after the falling edge of CLK, and SAE then fires each column's StrongARM latch against its own REFL. Nine delay stages after SAE falls, once the latch has reset, RBL is precharged, REFL is reconnected to VREF and the write bitlines take the new data, and the selected write wordline stays open until the next rising edge.

Production trim is done at 1.62 V. The ones are written, held 5 us with D at the complement and searched at 70 C with a 3.75 ns clock high time, where a held one sits highest against the ladder, whose taps are fixed fractions of VDD. The zeros are searched the same way at 0 C with a 4.25 ns high time, where a held zero sits lowest. The code is the floor of the mean of the lowest code that reads every one and the highest code that reads every zero, and it then serves the whole supply and temperature range and the 3.75 to 4.25 ns high times (`conditions`).

## Column layout

The column, 16 gain cells with their precharge, REFL and latch, is drawn by `layout/saurel_column.tcl` from the kit's device generators (`doc/column_layout.rst`). Every bench that includes the column simulates its Magic extraction, capacitance only, through the layout key of `signoff/saurel.toml`, and `signoff/saurel_column.toml` holds the column alone to DRC, LVS and its coupling row.

| Figure | Value |
|---|---|
| Width, the column pitch | 13.5 um |
| Height | 89.35 um |
| Area per bit | 75.4 um2 |
| Wiring on RBL and REFL | 21.8 and 22.1 fF |
| RBL-to-REFL coupling | 0.156 fF |

The figures come from `make layout` and from the extraction of the whole run below (sums of the extracted capacitors on each net).

![column layout](doc/column_layout.png)

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block. `saurel_macro.spice` is typed out by `cells/make_macro.py` |
| `layout/` | The column's Magic script and the script that plots it |
| `benches/` | ngspice decks. `pattern.sp` is typed out by `saurel/pattern.py`. `column_loads.spice` holds the loads of the fifteen columns that the one-column decks and the model's block runs leave out. `schematic/` holds the power split, which reads devices inside the column |
| `saurel/` | Measurement code, the trim rule, corner models and the command benches |
| `model/` | The real-number SystemVerilog model and its typical parameter file, written by `python3 -m saurel.modelruns params` |
| `rtl/` | The trim controller, synthesisable SystemVerilog. Its bench and reset test are in `benches/` |
| `flow/` | The controller's OpenROAD flow: `flow/trimctl.py`, its configuration and constraints |
| `tests/` | pytest, with the project's inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | The locked limits, the configurations of the macro and of the drawn column, and the pending list. `crossings/` and `schematic/` hold configurations for runs outside CI |
| `doc/` | The design review table, the column layout, the crossings, the design notes and, in `attempts/`, the records of the attempts on a row out of reach |
