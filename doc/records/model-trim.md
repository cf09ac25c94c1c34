# Production trim of a thousand parts

Production trim programs one ladder code a part, between the highest held one and the lowest held zero of all 256 cells as each column's latch sees them. This record runs the production procedure on a thousand parts in the real-number model, each part with its own cell and latch mismatch drawn from the spreads of the transistor runs, and gives the yield of the trim and the spread of the programmed codes.

## Conditions

The parts have typical devices at 1.62 V. The ones are written, held 5 us with D at the complement and read at 70 C with a 3.75 ns clock high time, and the zeros the same way at 0 C with a 4.25 ns high time, as in production. Each condition has its own parameter file from the block runs on the extracted column (`trim_one` and `trim_zero` below). The ladder step is 24.0 mV at 1.62 V, from VREF0 0.8040 V to VREF31 1.5480 V.

A part without mismatch reads a held one at 1.1353 V and a held zero at 1.5426 V. Its lowest one-code is 14 and its highest zero-code 30, so it is programmed to code 22, with 203.8 mV to the nearer level.

## Mismatch

The cells' spread comes from the margin bench at ff_hot (mismatch only, 1.98 V, 70 C) on the extracted column, 20 samples in the whole run of 1b4c64c (`signoff run signoff/saurel.toml -j 6 --out build/signoff-final`). It programmed codes 23 to 25 and gave read_margin 104.1 mV in the worst sample (sample 13). Its level reads of rows 0 and 15 after the 5 us hold give 640 held ones and 640 held zeros at the strobe, with a standard deviation of 77.01 mV for the ones and 2.51 mV for the zeros. Every cell is drawn on its own.

The model takes the spread of a cell as two optional entries of its parameter file, each with one value a cell, row by row:

| Entry | Meaning | Default |
|---|---|---|
| `cell_gain 256 g0 ... g255` | factor on the cell's read current | 1 |
| `cell_shift 256 s0 ... s255` | shift of the storage node as the read device sees it (V) | 0 |

The slopes of the model's held levels at ff_hot are -0.580 V (one) and -0.019 V (zero) a unit of gain, and 0.185 and 0.290 V a volt of shift. Both spreads are fitted exactly, with a sigma of 13.27% in the read current and 1.36 mV in the storage node. A zero at ff_hot draws little, so the zero's spread sets the shift and the one's the gain. Four parts drawn with these sigmas at ff_hot give 109.98 mV and 2.73 mV, against 77.01 and 2.51 mV on transistors, so the record's ones spread 43% wider than the samples'. The slopes step every cell of a run alike, and `vrs` then rises less when every cell is weaker, which takes back part of a common step but nothing of one cell's. The slope of a single cell is therefore steeper than the fitted one, and the fitted gain sigma too large. The record's yield and margins are on the pessimistic side by that much, and the fit has not been redone with single-cell steps.

Each column's latch has a normal offset with a sigma of 7.6 mV, near the sa_offset row's 30 samples at tt in the same whole run (mean less and plus 3 sigma -21.76 and 24.20 mV, a sigma of 7.66 mV).

Part n draws each quantity from numpy's `default_rng([seed, n])` with the seeds below. The four parts of the spread check are parts 1000 to 1003.

| Seed name | Value | Draw |
|---|---|---|
| `cell_gain` | 4101 | 256 read-current factors a part |
| `cell_shift` | 4102 | 256 storage-node shifts a part |
| `latch_offset` | 4103 | 16 latch offsets a part |

## Procedure in the model

A search probe writes every row, holds 5 us and reads all 16 rows, and a binary search takes about five probes. Run probe by probe, with the two verifying reads, a part would take about 12 model runs of some 17 s each, so a thousand parts would take over two days on one core. The run is cut instead. For each part one model run writes ones into all 16 rows, holds them 5 us and reads them at code 31 under the one search's file and high time, and a second does the same with zeros at code 0 under the zero search's. Every row is then read after 5.3 us of hold. The model's RBL does not depend on the code, and every probe holds the same time, so these 256 levels a search are what every probe would read. The rule is applied to them in `saurel/records.py`. A one reads right at a code when RBL lies below that code's tap plus the REFL offset and the column's latch offset, and a zero when it lies above. The lowest code that reads every one and the highest code that reads every zero give the programmed code as the floor of their mean, and a part fails with no valid code or crossed codes. The verifying reads at the programmed code see the same levels, so they fail no part that the search passed.

Two checks tie the rule to the model's own latches. The latch reads of the two runs (ones at code 31, zeros at code 0) agree with the rule's first step in every part. For the first four trimmed parts the model was also run at the lowest one-code and the code below it, and at the highest zero-code and the code above it. No bit was wrong at the rule's codes, and 1 to 5 bits were wrong one code beyond each.

## Run

```
make model-trim SAUREL_MARGIN_RUNS=build/signoff-final/spec/margin RECORD_JOBS=6
```

This target of the Makefile, on the tree of 8c7b1be, ran:

```
SIGNOFF_NETLIST=$PWD/build/extracted/saurel_column.spice python3 -m saurel.records params build/records/params_trim_one.txt trim_one
SIGNOFF_NETLIST=$PWD/build/extracted/saurel_column.spice python3 -m saurel.records params build/records/params_trim_zero.txt trim_zero
SAUREL_MARGIN_RUNS=build/signoff-final/spec/margin python3 -m saurel.records trim build/records/params_ff_hot_100us.txt build/records/params_trim_one.txt build/records/params_trim_zero.txt build/records/model_trim.txt --jobs 6
python3 doc/plots/records.py trim build/records/model_trim.txt doc/plots/model_trim.png
```

`params_ff_hot_100us.txt` is the file of the hold record (`doc/records/model-hold.md`), and all three files name the extracted column on their first line, as the result file does with the margin run's folder. The two block runs took 107.9 and 108.0 s of ngspice CPU time. The target took 99.6 minutes of wall time and 510 minutes of CPU time in six processes on cores 2 to 7, the block runs, fit and check included.

## Results

| Figure | Value |
|---|---|
| Parts | 1000 |
| Trimmed | 993 (99.3%) |
| Failed | 7, all with crossed codes |
| Programmed code | 24 to 28, mean 25.77, sigma 0.73 |
| Margin at the search conditions, trimmed parts | 0.9 mV worst, 53.3 mV median, under 50 mV in 411 parts and under 60 mV in 671 |

| Programmed code | Parts |
|---|---|
| 24 | 8 |
| 25 | 366 |
| 26 | 474 |
| 27 | 133 |
| 28 | 12 |

| Lowest one-code | Parts | Highest zero-code | Parts |
|---|---|---|---|
| 21 | 6 | 27 | 48 |
| 22 | 104 | 28 | 927 |
| 23 | 255 | 29 | 25 |
| 24 | 283 | | |
| 25 | 204 | | |
| 26 | 88 | | |
| 27 | 42 | | |
| 28 | 14 | | |
| 29 | 4 | | |

The highest one of a part lies between 1.299 and 1.501 V, 164 to 366 mV above the nominal part's, because with a 13.3% sigma in the read current the weakest of 256 cells lies about 2.8 sigma below the mean. The lowest zero lies between 1.474 and 1.516 V, 27 to 68 mV below the nominal part's, through the shift of the storage node and the latches' offsets. Both move the code up from the nominal part's 22 and take the margin from 204 mV down to 53 mV in the median part. The worst trimmed part (part 798) has its highest one at 1.490 V and its lowest zero at 1.498 V and is programmed to code 28. The seven failed parts (10, 115, 126, 134, 206, 211 and 847) need a one-code of 28 or 29 against a zero-code of 27 or 28. The margin in the table is measured at the search conditions, between the hot one and the cold zero, and not at the conditions of use. With the ones' spread 43% wider than on transistors (see "Mismatch"), these figures bound the trim's yield from below.

![programmed codes of the thousand parts](../plots/model_trim.png)

## Limits of the record

Only typical devices are drawn, because the margin samples hold mismatch alone. The cell spread is fitted at ff_hot and applied at 1.62 V, 0 C and 70 C. The latch offset is that of the offset bench at tt and one input level. Every cell of a part holds the nominal written level and hold curve, so a spread in leakage or in the written level is present only as far as it shows in the samples' RBL at 5 us.

The spread is fitted to the samples' standard deviation alone. Their held ones average 1.320 V, 13 mV above the nominal model's 1.307 V at ff_hot (`doc/records/model-hold.md`), while the model's fitted parts keep the nominal mean.
