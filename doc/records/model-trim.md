# Production trim of a thousand parts

Production trim programs one ladder code a part, between the highest held one and the lowest held zero of all 256 cells as each column's latch sees them. This record runs the production procedure on a thousand parts in the real-number model, each part with its own cell and latch mismatch drawn from the spreads of the transistor runs, and gives the yield of the trim and the spread of the programmed codes.

## Conditions

The parts have typical devices at 1.62 V. The ones are written, held 5 us with D at the complement and read at 70 C with a 3.75 ns clock high time, and the zeros the same way at 0 C with a 4.25 ns high time, as in production. Each condition has its own parameter file from the block runs on the extracted column (`trim_one` and `trim_zero` below). The ladder step is 24.0 mV at 1.62 V.

A part without mismatch reads a held one at 1.0412 V and a held zero at 1.1422 V, so its window at the search conditions is 101 mV, about four codes. Its lowest one-code is 10, its highest zero-code 14, and it is programmed to code 12 with 50.7 mV to either level.

## Mismatch

The cells' spread comes from the 20 mismatch samples of the margin bench at ff_hot (mismatch only, 1.98 V, 70 C) in the pinned whole run of d4fa8fb. Its level reads of rows 0 and 15 after the 5 us hold give 640 held ones and 640 held zeros at the strobe, with a standard deviation of 17.46 mV for the ones and 9.11 mV for the zeros. Rows 0 and 15 of the same column are not correlated (coefficients of -0.16 for the ones and 0.05 for the zeros within a sample), so the spread belongs to the cell and not to the column's precharge, and every cell is drawn on its own.

The model takes the spread of a cell as two optional entries of its parameter file, each with one value a cell, row by row:

| Entry | Meaning | Default |
|---|---|---|
| `cell_gain 256 g0 ... g255` | factor on the cell's read current | 1 |
| `cell_shift 256 s0 ... s255` | shift of the storage node as the read device sees it (V) | 0 |

The slopes of the model's held levels at ff_hot are -0.829 V (one) and -0.442 V (zero) a unit of gain, and 0.398 and 1.054 V a volt of shift. A fit of both spreads exactly would need a negative variance of the shift, so the shift is left at zero and the gain is fitted to both spreads by least squares, which gives a sigma of 2.10% in the read current. Four parts drawn with it at ff_hot give 17.32 mV and 9.24 mV, against 17.46 and 9.11 mV on transistors.

Each column's latch has a normal offset with a sigma of 7.6 mV, the sa_offset row's 22.8 mV at 3 sigma over 30 samples at tt.

Part n draws each quantity from numpy's `default_rng([seed, n])` with the seeds below. The four parts of the spread check are parts 1000 to 1003.

| Seed name | Value | Draw |
|---|---|---|
| `cell_gain` | 4101 | 256 read-current factors a part |
| `cell_shift` | 4102 | 256 storage-node shifts a part, with a sigma of zero in this run |
| `latch_offset` | 4103 | 16 latch offsets a part |

## Procedure in the model

A search probe writes every row, holds 5 us and reads all 16 rows, and a binary search takes about five probes. Run probe by probe, with the two verifying reads, a part would take about 12 model runs of 2 s each, so a thousand parts would take over six hours on one core. The run is cut instead. For each part one model run writes ones into all 16 rows, holds them 5 us and reads them at code 31 under the one search's file and high time, and a second does the same with zeros at code 0 under the zero search's. Every row is then read after 5.3 us of hold. The model's RBL does not depend on the code, and every probe holds the same time, so these 256 levels a search are what every probe would read. The rule is applied to them in `saurel/records.py`. A one reads right at a code when RBL lies below that code's tap plus the REFL offset and the column's latch offset, and a zero when it lies above. The lowest code that reads every one and the highest code that reads every zero give the programmed code as the floor of their mean, and a part fails with no valid code or crossed codes. The verifying reads at the programmed code see the same levels, so they fail no part that the search passed.

Two checks tie the rule to the model's own latches. The latch reads of the two runs (ones at code 31, zeros at code 0) agree with the rule's first step in every part. For the first four trimmed parts the model was also run at the lowest one-code and the code below it, and at the highest zero-code and the code above it. No bit was wrong at the rule's codes, and 1 to 124 bits were wrong one code beyond.

## Run

```
make model-trim
```

This target of the Makefile, on the working tree of 978be5c with `saurel/records.py` added, ran:

```
SIGNOFF_NETLIST=$PWD/build/extracted/saurel_column.spice python3 -m saurel.records params build/records/params_trim_one.txt trim_one
SIGNOFF_NETLIST=$PWD/build/extracted/saurel_column.spice python3 -m saurel.records params build/records/params_trim_zero.txt trim_zero
SAUREL_MARGIN_RUNS=build/records/margin_samples python3 -m saurel.records trim build/records/params_ff_hot_100us.txt build/records/params_trim_one.txt build/records/params_trim_zero.txt build/records/model_trim.txt --jobs 2
python3 doc/plots/records.py trim build/records/model_trim.txt doc/plots/model_trim.png
```

`build/records/margin_samples` holds a copy of the 20 sample folders of `build/signoff/saurel/spec/margin` from the run of d4fa8fb. `params_ff_hot_100us.txt` is the file of the hold record (`doc/records/model-hold.md`). The two block runs took 47.8 and 47.6 s of ngspice CPU time. The trim took 1,653 s of wall time in two processes on two cores, 53.4 minutes of CPU time, of which the fit and its check took about 30 s.

## Results

| Figure | Value |
|---|---|
| Parts | 1000 |
| Trimmed | 993 (99.3%) |
| Failed, crossed codes | 7 |
| Failed, no code reads every one or every zero | 0 |
| Programmed code | 11 to 13, mean 11.96, sigma 0.21 |
| Margin at the search conditions, trimmed parts | 0.1 mV worst, 14.9 mV median, under 10 mV in 204 parts |

| Programmed code | Parts |
|---|---|
| 11 | 43 |
| 12 | 948 |
| 13 | 2 |

| Lowest one-code | Highest zero-code | Parts | Result |
|---|---|---|---|
| 11 | 12 | 43 | code 11 |
| 11 | 13 | 7 | code 12 |
| 12 | 12 | 717 | code 12 |
| 12 | 13 | 224 | code 12 |
| 13 | 13 | 2 | code 13 |
| 13 | 12 | 7 | failed, crossed codes |

The failed parts are 10, 99, 134, 165, 206, 638 and 849. Their highest ones lie between 1.0726 and 1.0840 V and their lowest zeros between 1.1106 and 1.1214 V, so the one's lowest code passes the zero's highest.

The worst of 256 cells and 16 latches costs each side about 30 mV of the nominal part's 101 mV window. Over the thousand parts the highest one lies between 1.061 and 1.087 V and the lowest zero between 1.101 and 1.126 V, which leaves from no code to two codes between them. The margin in the table is measured at the search conditions, between the hot one and the cold zero, and not at the conditions of use.

![programmed codes of the thousand parts](../plots/model_trim.png)

## Limits of the record

Only typical devices are drawn, because the margin samples hold mismatch alone. The cell spread is fitted at ff_hot and applied as a factor on the read current at 1.62 V, 0 C and 70 C. The latch offset is that of the offset bench at tt and one input level. Every cell of a part holds the nominal written level and hold curve, so a spread in leakage or in the written level is present only as far as it shows in the samples' RBL at 5 us.
