# Production trim of a thousand parts

Production trim programs one ladder code a part, between the highest held one and the lowest held zero of all 256 cells as each column's latch sees them. This record runs the production procedure on a thousand parts in the real-number model, each part with its own cell and latch mismatch drawn from the spreads of the transistor runs, and gives the yield of the trim and the spread of the programmed codes.

## Conditions

The parts have typical devices at 1.62 V. The ones are written, held 5 us with D at the complement and read at 70 C with a 3.75 ns clock high time, and the zeros the same way at 0 C with a 4.25 ns high time, as in production. Each condition has its own parameter file from the block runs on the schematic column (`trim_one` and `trim_zero` below). The ladder step is 24.0 mV at 1.62 V, from VREF0 0.8040 V to VREF31 1.5480 V.

A part without mismatch reads a held one at 0.6340 V, below VREF0, and a held zero at 1.5858 V, above VREF31. Its lowest one-code is 0 and its highest zero-code 31, so it is programmed to code 15, with 420.1 mV to the nearer level, the zero.

## Mismatch

No whole run of the new read path exists, so the cells' spread comes from the margin bench run alone at ff_hot (mismatch only, 1.98 V, 70 C) on the schematic, 20 samples on the tree of ce9a134:

```
taskset -c 4,5 signoff sim signoff/saurel.toml margin --corner ff_hot --schematic -j 2 --out build/sim-margin-ff_hot
```

It took 28.4 minutes on cores 4 and 5, programmed code 15 in every sample and gave read_margin 582.6 mV in the worst sample. Its level reads of rows 0 and 15 after the 5 us hold give 640 held ones and 640 held zeros at the strobe, with a standard deviation of 19.56 mV for the ones and 1.45 mV for the zeros. Every cell is drawn on its own.

The model takes the spread of a cell as two optional entries of its parameter file, each with one value a cell, row by row:

| Entry | Meaning | Default |
|---|---|---|
| `cell_gain 256 g0 ... g255` | factor on the cell's read current | 1 |
| `cell_shift 256 s0 ... s255` | shift of the storage node as the read device sees it (V) | 0 |

The slopes of the model's held levels at ff_hot are -1.142 V (one) and -0.003 V (zero) a unit of gain, and 0.253 and 0.059 V a volt of shift. Both spreads are fitted exactly, with a sigma of 1.62% in the read current and 24.7 mV in the storage node. A zero at ff_hot draws almost nothing, so the zero's spread sets the shift alone. Four parts drawn with these sigmas at ff_hot give 19.41 mV and 1.68 mV, against 19.56 and 1.45 mV on transistors.

Each column's latch has a normal offset with a sigma of 7.6 mV, the sa_offset row's 22.8 mV at 3 sigma over 30 samples at tt.

Part n draws each quantity from numpy's `default_rng([seed, n])` with the seeds below. The four parts of the spread check are parts 1000 to 1003.

| Seed name | Value | Draw |
|---|---|---|
| `cell_gain` | 4101 | 256 read-current factors a part |
| `cell_shift` | 4102 | 256 storage-node shifts a part |
| `latch_offset` | 4103 | 16 latch offsets a part |

## Procedure in the model

A search probe writes every row, holds 5 us and reads all 16 rows, and a binary search takes about five probes. Run probe by probe, with the two verifying reads, a part would take about 12 model runs of 2 s each, so a thousand parts would take over six hours on one core. The run is cut instead. For each part one model run writes ones into all 16 rows, holds them 5 us and reads them at code 31 under the one search's file and high time, and a second does the same with zeros at code 0 under the zero search's. Every row is then read after 5.3 us of hold. The model's RBL does not depend on the code, and every probe holds the same time, so these 256 levels a search are what every probe would read. The rule is applied to them in `saurel/records.py`. A one reads right at a code when RBL lies below that code's tap plus the REFL offset and the column's latch offset, and a zero when it lies above. The lowest code that reads every one and the highest code that reads every zero give the programmed code as the floor of their mean, and a part fails with no valid code or crossed codes. The verifying reads at the programmed code see the same levels, so they fail no part that the search passed.

Two checks tie the rule to the model's own latches. The latch reads of the two runs (ones at code 31, zeros at code 0) agree with the rule's first step in every part. For the first four trimmed parts the model was also run at the lowest one-code and at the highest zero-code and the code above it. No bit was wrong at the rule's codes, and one bit was wrong one code above the highest zero-code. The lowest one-code was 0 in each, so no code lies below it.

## Run

```
make model-trim SAUREL_MARGIN_RUNS=build/sim-margin-ff_hot/spec/margin
```

This target of the Makefile, on the tree of 5aad901, ran:

```
SIGNOFF_NETLIST=$PWD/cells/saurel_column.spice python3 -m saurel.records params build/records/params_trim_one.txt trim_one
SIGNOFF_NETLIST=$PWD/cells/saurel_column.spice python3 -m saurel.records params build/records/params_trim_zero.txt trim_zero
SAUREL_MARGIN_RUNS=build/sim-margin-ff_hot/spec/margin python3 -m saurel.records trim build/records/params_ff_hot_100us.txt build/records/params_trim_one.txt build/records/params_trim_zero.txt build/records/model_trim.txt --jobs 2
python3 doc/plots/records.py trim build/records/model_trim.txt doc/plots/model_trim.png
```

The netlist is the schematic column with its estimated wiring, until the redrawn column is extracted. `params_ff_hot_100us.txt` is the file of the hold record (`doc/records/model-hold.md`). The two block runs took 97.2 and 98.0 s of ngspice CPU time. The trim took 1,443 s of wall time in two processes on cores 4 and 5, 46.5 minutes of CPU time, fit and check included.

## Results

| Figure | Value |
|---|---|
| Parts | 1000 |
| Trimmed | 1000 (100%) |
| Failed | 0 |
| Programmed code | 11 to 15, mean 13.70, sigma 0.50 |
| Margin at the search conditions, trimmed parts | 307.3 mV worst, 352.4 mV median, under 320 mV in 12 parts |

| Lowest one-code | Highest zero-code | Parts | Programmed code |
|---|---|---|---|
| 0 | 23 | 1 | 11 |
| 0 | 24 | 2 | 12 |
| 0 | 25 | 12 | 12 |
| 0 | 26 | 54 | 13 |
| 0 | 27 | 214 | 13 |
| 0 | 28 | 506 | 14 |
| 0 | 29 | 210 | 14 |
| 0 | 30 | 1 | 15 |

Every part's ones lie below VREF0 (highest one 0.673 to 0.728 V), so the lowest one-code is 0 in all of them. The lowest zero of a part lies between 1.400 and 1.522 V, 186 to 64 mV below the nominal part's, because the 24.7 mV shift of the storage node costs a zero far more at 0 C and 1.62 V than at ff_hot, where it was fitted. The zero then sets both the code and the margin, and the code moves down from the nominal part's 15. The margin in the table is measured at the search conditions, between the hot one and the cold zero, and not at the conditions of use.

![programmed codes of the thousand parts](../plots/model_trim.png)

## Limits of the record

Only typical devices are drawn, because the margin samples hold mismatch alone. The cell spread is fitted at ff_hot and applied at 1.62 V, 0 C and 70 C. The zero's spread at ff_hot is small and the model's zero barely responds there, so the shift that it fits is the least certain figure of the record, and it decides the codes. The latch offset is that of the offset bench at tt and one input level. Every cell of a part holds the nominal written level and hold curve, so a spread in leakage or in the written level is present only as far as it shows in the samples' RBL at 5 us.

The samples come from the schematic macro, whose read wordlines carry no wiring, while the block runs load them with the drawn wiring of the absent columns, so the samples' held ones sit about 0.2 V below the model's at ff_hot (`doc/records/model-hold.md`). The spread of the ones is taken there and applied to the model's steeper part of the discharge.
