# Production trim of a thousand parts

Production trim programs one ladder code a part, between the highest held one and the lowest held zero of all 256 cells as each column's latch sees them. This record runs the production procedure on a thousand parts in the real-number model, each part with its own cell and latch mismatch drawn from the spreads of the transistor runs, and gives the yield of the trim and the spread of the programmed codes.

## Conditions

The parts have typical devices at 1.62 V. The ones are written, held 5 us with D at the complement and read at 70 C with a 3.75 ns clock high time, and the zeros the same way at 0 C with a 4.25 ns high time, as in production. Each condition has its own parameter file from the block runs on the extracted column (`trim_one` and `trim_zero` below). The ladder step is 24.0 mV at 1.62 V, from VREF0 0.8040 V to VREF31 1.5480 V.

A part without mismatch reads a held one at 1.1072 V and a held zero at 1.5354 V. Its lowest one-code is 13 and its highest zero-code 30, so it is programmed to code 21, with 202.3 mV to the nearer level.

## Mismatch

The cells' spread comes from the margin bench at ff_hot (mismatch only, 1.98 V, 70 C) on the extracted column, 20 samples on the tree of 35fbf27:

```
taskset -c 4,5 signoff sim signoff/saurel.toml margin --corner ff_hot -j 2 --out build/sim-margin-ff_hot
```

It took 28.4 minutes on cores 4 and 5, programmed codes 23 to 25 and gave read_margin 116.2 mV in the worst sample (sample 13). Its level reads of rows 0 and 15 after the 5 us hold give 640 held ones and 640 held zeros at the strobe, with a standard deviation of 77.51 mV for the ones and 2.69 mV for the zeros. Every cell is drawn on its own.

The model takes the spread of a cell as two optional entries of its parameter file, each with one value a cell, row by row:

| Entry | Meaning | Default |
|---|---|---|
| `cell_gain 256 g0 ... g255` | factor on the cell's read current | 1 |
| `cell_shift 256 s0 ... s255` | shift of the storage node as the read device sees it (V) | 0 |

The slopes of the model's held levels at ff_hot are -0.784 V (one) and -0.020 V (zero) a unit of gain, and 0.202 and 0.298 V a volt of shift. Both spreads are fitted exactly, with a sigma of 9.89% in the read current and 6.09 mV in the storage node. A zero at ff_hot draws little, so the zero's spread sets the shift and the one's the gain. Four parts drawn with these sigmas at ff_hot give 77.16 mV and 2.70 mV, against 77.51 and 2.69 mV on transistors.

Each column's latch has a normal offset with a sigma of 7.6 mV, the sa_offset row's 22.8 mV at 3 sigma over 30 samples at tt.

Part n draws each quantity from numpy's `default_rng([seed, n])` with the seeds below. The four parts of the spread check are parts 1000 to 1003.

| Seed name | Value | Draw |
|---|---|---|
| `cell_gain` | 4101 | 256 read-current factors a part |
| `cell_shift` | 4102 | 256 storage-node shifts a part |
| `latch_offset` | 4103 | 16 latch offsets a part |

## Procedure in the model

A search probe writes every row, holds 5 us and reads all 16 rows, and a binary search takes about five probes. Run probe by probe, with the two verifying reads, a part would take about 12 model runs of 2 s each, so a thousand parts would take over six hours on one core. The run is cut instead. For each part one model run writes ones into all 16 rows, holds them 5 us and reads them at code 31 under the one search's file and high time, and a second does the same with zeros at code 0 under the zero search's. Every row is then read after 5.3 us of hold. The model's RBL does not depend on the code, and every probe holds the same time, so these 256 levels a search are what every probe would read. The rule is applied to them in `saurel/records.py`. A one reads right at a code when RBL lies below that code's tap plus the REFL offset and the column's latch offset, and a zero when it lies above. The lowest code that reads every one and the highest code that reads every zero give the programmed code as the floor of their mean, and a part fails with no valid code or crossed codes. The verifying reads at the programmed code see the same levels, so they fail no part that the search passed.

Two checks tie the rule to the model's own latches. The latch reads of the two runs (ones at code 31, zeros at code 0) agree with the rule's first step in every part. For the first four trimmed parts the model was also run at the lowest one-code and the code below it, and at the highest zero-code and the code above it. No bit was wrong at the rule's codes, and 1 to 4 bits were wrong one code beyond each.

## Run

```
make model-trim SAUREL_MARGIN_RUNS=build/sim-margin-ff_hot/spec/margin
```

This target of the Makefile, on the tree of 35fbf27, ran:

```
SIGNOFF_NETLIST=$PWD/build/extracted/saurel_column.spice python3 -m saurel.records params build/records/params_trim_one.txt trim_one
SIGNOFF_NETLIST=$PWD/build/extracted/saurel_column.spice python3 -m saurel.records params build/records/params_trim_zero.txt trim_zero
SAUREL_MARGIN_RUNS=build/sim-margin-ff_hot/spec/margin python3 -m saurel.records trim build/records/params_ff_hot_100us.txt build/records/params_trim_one.txt build/records/params_trim_zero.txt build/records/model_trim.txt --jobs 2
python3 doc/plots/records.py trim build/records/model_trim.txt doc/plots/model_trim.png
```

`params_ff_hot_100us.txt` is the file of the hold record (`doc/records/model-hold.md`), and all three files name the extracted column on their first line, as the result file does with the margin run's folder. The two block runs took 85.5 and 86.1 s of ngspice CPU time. The target took 27.2 minutes of wall time and 49.5 minutes of CPU time in two processes on cores 4 and 5, the block runs, fit and check included.

## Results

| Figure | Value |
|---|---|
| Parts | 1000 |
| Trimmed | 1000 (100%) |
| Failed | 0 |
| Programmed code | 23 to 26, mean 23.92, sigma 0.59 |
| Margin at the search conditions, trimmed parts | 38.4 mV worst, 98.0 mV median, under 50 mV in 1 part and under 60 mV in 10 |

| Programmed code | Parts |
|---|---|
| 23 | 213 |
| 24 | 657 |
| 25 | 126 |
| 26 | 4 |

| Lowest one-code | Parts | Highest zero-code | Parts |
|---|---|---|---|
| 18 | 7 | 27 | 51 |
| 19 | 189 | 28 | 911 |
| 20 | 404 | 29 | 38 |
| 21 | 276 | | |
| 22 | 93 | | |
| 23 | 27 | | |
| 24 | 4 | | |

The highest one of a part lies between 1.223 and 1.375 V, 116 to 268 mV above the nominal part's, because with a 9.9% sigma in the read current the weakest of 256 cells lies about 2.8 sigma below the mean. The lowest zero lies between 1.459 and 1.507 V, 28 to 77 mV below the nominal part's, through the 6.09 mV shift of the storage node, which costs a zero far more at 0 C and 1.62 V than at ff_hot, where it was fitted. Both move the code up from the nominal part's 21 and take the margin from 202 mV down to 98 mV in the median part. The worst part (part 126) has its highest one at 1.364 V and its lowest zero at 1.489 V and is programmed to code 25. The margin in the table is measured at the search conditions, between the hot one and the cold zero, and not at the conditions of use.

![programmed codes of the thousand parts](../plots/model_trim.png)

## Limits of the record

Only typical devices are drawn, because the margin samples hold mismatch alone. The cell spread is fitted at ff_hot and applied at 1.62 V, 0 C and 70 C. The latch offset is that of the offset bench at tt and one input level. Every cell of a part holds the nominal written level and hold curve, so a spread in leakage or in the written level is present only as far as it shows in the samples' RBL at 5 us.

The spread is fitted to the samples' standard deviation alone. Their held ones average 1.321 V, 65 mV above the nominal model's 1.256 V at ff_hot (`doc/records/model-hold.md`), while the model's fitted parts keep the nominal mean, so the record's ones may sit low against the whole macro's by about that much.
