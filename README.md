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

Every figure below is from the schematic (no layout is drawn yet) and names the signoff run that printed it. `signoff sim signoff/saurel.toml BENCH --corner CORNER` repeats one. CPU seconds are ngspice's analysis time from each run's log, one thread a run.

| Row | Limit | Figure | Corners | Run | CPU s |
|---|---|---|---|---|---|
| pattern_typical | 0 bits | 0 errors, 768 bits read | tt | `pattern` | 679 |
| pattern_trimmed | 0 bits | 0 errors at every corner | all five | `pattern_trim` | see below |
| retention_5us | 0 bits | RETENTION_5 | ff_hot | `retention` | RETENTION_CPU |
| retention_20us (stretch) | 0 bits | RETENTION_20 | ff_hot | `retention` | |
| read_access | 6 ns | 5.55 ns (0 C), 5.55 ns (70 C) | ss_cold | `access` | 21, 22 |
| read_access_fast (stretch) | 4 ns | missed, as above | ss_cold | `access` | |
| sa_offset | 30 mV, 3 sigma | 19.3 mV (sigma 6.21 mV, 30 samples) | tt | `offset` | about 2.4 a sample |
| read_margin | 50 mV, 20 samples | MARGIN | ff_hot | `margin` | MARGIN_CPU |
| ladder_current | 40 uA | 29.2 uA | ff_hot worst | `ladder` | about 15 |
| ladder_bottom | 50% | 49.63% | all five | `ladder` | |
| ladder_top | 95% | 95.56% | all five | `ladder` | |
| power | 0.6 mW | 0.361 mW | tt | `power` | 54 |
| model_agreement | 10% | not built | | | |
| controller rows | | not built | | | |

The trim rule's level runs, 5 us of hold with D at the complement, RBL just before SAE (`pattern_trim`):

| Corner | Held one (V) | Held zero (V) | VREF0 (V) | VREF31 (V) | Window (mV) | Code | Rule margin (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0.814 | 1.388 | 0.893 | 1.720 | 495 | 9 | 256 |
| ss_cold | 1.035 | 1.291 | 0.804 | 1.548 | 256 | 15 | 127 |
| ff_hot | 0.653 | 1.525 | 0.982 | 1.892 | 543 | 9 | 279 |
| sf_hot | 0.787 | 1.489 | 0.982 | 1.892 | 506 | 8 | 272 |
| fs_hot | 1.057 | 1.388 | 0.804 | 1.548 | 331 | 17 | 155 |

## Use

The two commands are the main job, which writes and reads the pattern on the whole macro at typical, and the tests:

```
make pattern
make test
```

`make test` runs pytest, then `signoff run` on each configuration in `signoff/`. `make bench BENCH=ladder CORNER=ss_cold` runs one bench at one corner, and `make models` cuts one model file a corner from the installed kit into `build/models/`.

The project needs `signoff`, its sign-off tool, on the path, with ngspice 45 and the SKY130 kit under `PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on `signoff/pending`, a row each with its reason.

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

At the rising edge of CLK the read bitlines (RBL) and the reference lines (REFL) are released and the selected read wordline rises. A stored one discharges RBL well below REFL, and a stored zero, which the pfet write device leaves near 1.1 V, droops it only a little. RWL falls after the falling edge of CLK, and SAE then fires each column's StrongARM latch against its own REFL. When SAE falls, RBL is precharged, REFL is reconnected to VREF and the write bitlines take the new data, and the selected write wordline stays open until the next rising edge.

Production trim is done at 1.62 V. The ones are written, held 5 us with D at the complement and searched at 70 C with a 3.75 ns clock high time, where a held one sits highest against the ladder, whose taps are fixed fractions of VDD. The zeros are searched the same way at 0 C with a 4.25 ns high time, where a held zero sits lowest. The code is the floor of the mean of the lowest code that reads every one and the highest code that reads every zero, and it then serves the whole supply and temperature range and the 3.75 to 4.25 ns high times (`conditions`).

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block. `saurel_macro.spice` is typed out by `cells/make_macro.py` |
| `benches/` | ngspice decks. `pattern.sp` is typed out by `saurel/pattern.py` |
| `saurel/` | Measurement code, the trim rule, corner models and the command benches |
| `tests/` | pytest, with the project's inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | The locked limits, the configuration and the pending list |
| `doc/` | The design review table and the design notes |
