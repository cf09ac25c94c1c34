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

Every figure below is from the schematic, because no layout is drawn yet. All of them come from one whole `signoff run signoff/saurel.toml` in a clean clone through `.ci/run`, with the design of this commit, and `signoff sim signoff/saurel.toml BENCH --corner CORNER` repeats a bench at one corner. CPU seconds are ngspice's own total time in each run's log, one thread a run, summed over the bench's runs.

| Row | Limit | Figure | Corners | Bench | CPU s |
|---|---|---|---|---|---|
| pattern_typical | 0 bits | 0 errors, 768 bits read | tt | `pattern` | 675 |
| pattern_trimmed | 0 bits | 0 errors, 768 bits read at each corner | all five | `pattern_trim` | 4262 |
| retention_5us | 0 bits | 0 errors, margin 273 mV | ff_hot | `retention` | 415 |
| retention_20us (stretch) | 0 bits | 0 errors | ff_hot | `retention` | with the above |
| read_access | 6 ns | 5.605 ns (0 C and 70 C) | ss_cold | `access` | 40 |
| read_access_fast (stretch) | 4 ns | missed, as above | ss_cold | `access` | |
| sa_offset | 30 mV, 3 sigma | 19.5 mV over 30 samples | tt | `offset` | 32 |
| read_margin | 50 mV, 20 samples | 274.7 mV (worst sample) | ff_hot | `margin` | 6947 |
| ladder_current | 40 uA | 29.2 uA | ff_hot worst | `ladder` | 44 |
| ladder_bottom | 50% | 49.63% | all five | `ladder` | |
| ladder_top | 95% | 95.56% | all five | `ladder` | |
| power | 0.6 mW | 0.373 mW | tt | `power` | 55 |
| model_agreement | 10% | not built | | | |
| controller rows | | not built | | | |

The power splits into 0.042 mW for the ladder, 0.052 mW for the read bitlines, 0.037 mW for the write bitlines, 0.138 mW for the sense amplifiers and 0.105 mW for the rest of the periphery.

The project's own rows, at every corner unless named:

| Row | Limit | Worst figure | Bench | CPU s |
|---|---|---|---|---|
| pattern_rows, a word of its own in every row | 0 bits | 0 errors (tt) | `pattern` | with the pattern |
| level_window | 160 mV | 249 mV (ss_cold) | `pattern_trim` | with the pattern |
| level_one, code-31 tap less the highest one | 160 mV | 497 mV (fs_hot) | `pattern_trim` | |
| level_zero, lowest zero less the code-0 tap | 160 mV | 474 mV (ss_cold) | `pattern_trim` | |
| level_zero_drift, RWL fall to SAE | 5 mV | 2.75 mV (ff_hot) | `pattern_trim` | |
| static_trim_errors, one code over supply and temperature | 0 bits | 0 errors (ss, sf, fs) | `conditions` | 3051 |
| static_trim_margin | 50 mV | 52.0 mV (ss_cold) | `conditions` | |
| ladder_settle, a quarter step | 500 ns | 422 ns (ss_cold) | `ladder` | |
| trip_error, the rule against the latch in place | 1 code | 1 code (tt, ss_cold) | `trip` | 555 |
| vref_release | 0.1 step | 0.009 step (fs_hot) | `trip` | |
| vref_reconnect | 0.1 step | 0.087 step (ff_hot) | `trip` | |
| window_lead | 0.45 ns | 1.21 ns (ss_cold) | `trip` | |

The whole run took 16077 s of CPU and 44 minutes on 8 cores, over the 30 minute aim. The 40 hold-and-read runs of the margin bench take 43% of it, because every mismatch sample at ff_hot trims to code 8 and so needs a second run at that code. The overrun is on `signoff/pending`. A whole-macro run holds about 2.1 GB, so each bench runs its hold-and-read runs one after another. With the conditions runs side by side, up to twelve runs at once outgrew the machine's 23 GB and two were killed.

The trim rule's level runs, 5 us of hold with D at the complement, RBL just before SAE, in the same run (`pattern_trim`):

| Corner | Held one (V) | Held zero (V) | VREF0 (V) | VREF31 (V) | Window (mV) | Code | Rule margin (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0.810 | 1.378 | 0.893 | 1.720 | 485 | 9 | 245 |
| ss_cold | 1.029 | 1.278 | 0.804 | 1.548 | 249 | 14 | 111 |
| ff_hot | 0.655 | 1.518 | 0.983 | 1.892 | 536 | 9 | 272 |
| sf_hot | 0.786 | 1.479 | 0.983 | 1.892 | 496 | 8 | 262 |
| fs_hot | 1.051 | 1.378 | 0.804 | 1.548 | 327 | 17 | 161 |

The production trim (`conditions`) programs code 17 at ss, 6 at sf and 16 at fs. The worst reads with that code are 52.0 mV at ss (1.62 V, 0 C), 54.1 mV at sf (1.62 V, 70 C) and 103.1 mV at fs (1.62 V, 70 C).

## Use

The two commands are the main job, which writes and reads the pattern on the whole macro at typical, and the tests:

```
make pattern
make test
```

`make test` draws the column, runs pytest, then `signoff run` on each configuration in `signoff/`. `make bench BENCH=ladder CORNER=ss_cold` runs one bench at one corner, and `make models` cuts one model file a corner from the installed kit into `build/models/`. `make layout` draws the column into `build/layout/`, `make crossings` runs each block's shortest bench at the crossings of the specification's ranges (`doc/crossings.rst`), and `make power-split` splits the power row by block on the schematic.

The project needs `signoff`, its sign-off tool, on the path, with ngspice 45 and its shared library `libngspice.so.0`, Magic, KLayout and Netgen, and the SKY130 kit under `PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on `signoff/pending`, a row each with its reason.

## Operation

| Port | Direction | Description |
|---|---|---|
| CLK | input | 50 MHz. Read while high, strobe after the falling edge, write while low. High time 4.0 ns (3.75 to 4.25 ns) |
| WA[3:0], WE | input | Write row and enable, captured while CLK is high and held from its falling edge |
| D[15:0] | input | Write data, captured with WA at every falling edge, also with WE low, and driven onto WBL after the strobe |
| RA[3:0], RE | input | Read row and enable, captured while CLK is low and held from its rising edge |
| Q[15:0] | output | Read data, valid after the strobe and held until the next strobe |
| TRIM[4:0] | input | Static reference code, 0 lowest. Nominal code 9 (the code that the trim rule gives at typical) |
| VDD, VSS | supply | 1.62 to 1.98 V |

At the rising edge of CLK the read bitlines (RBL) and the reference lines (REFL) are released and the selected read wordline rises. A stored one discharges RBL well below REFL, and a stored zero, which the pfet write device leaves near 1.1 V, droops it only a little. RWL falls after the falling edge of CLK, and SAE then fires each column's StrongARM latch against its own REFL. Nine delay stages after SAE falls, once the latch has reset, RBL is precharged, REFL is reconnected to VREF and the write bitlines take the new data, and the selected write wordline stays open until the next rising edge.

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
| `benches/` | ngspice decks. `pattern.sp` is typed out by `saurel/pattern.py`. `schematic/` holds the power split, which reads devices inside the column |
| `saurel/` | Measurement code, the trim rule, corner models and the command benches |
| `tests/` | pytest, with the project's inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | The locked limits, the configurations of the macro and of the drawn column, and the pending list. `crossings/` and `schematic/` hold configurations for runs outside CI |
| `doc/` | The design review table, the column layout, the crossings and the design notes |
