# Window and margin against hold time

A held one and a held zero must read right at the trimmed code after any hold that the line buffer sees, and the rated hold is 5 us. This record holds both levels for up to 100 us in the real-number model at ff_hot (ff, 1.98 V, 70 C), the corner with the fastest leakage, and reads them with the latch at the code that the trim rule gives at 5 us. It is too long for CI, because the transistor hold curves must reach 100 us.

## Run

The model's parameter file comes from the block runs on the schematic column (`cells/saurel_column.spice`, with its estimated wiring) at ff_hot, with the hold run extended from the bench's 20 us to 100 us. Past the last point of a hold curve the model holds a level flat, so without the longer run every hold beyond 20 us would read as 20 us. The record then runs the model twice with the level runs' sequence (ones and then zeros written into rows 0 and 15, held with D at the complement and read after each hold). The first run, at code 9, gives RBL at the strobe after each hold, and the trim rule on the 5 us levels gives the code. The second run reads the same holds at that code.

```
make model-hold
```

This target of the Makefile runs:

```
SIGNOFF_NETLIST=$PWD/cells/saurel_column.spice python3 -m saurel.records params build/records/params_ff_hot_100us.txt ff_hot --hold 100e-6
python3 -m saurel.records hold build/records/params_ff_hot_100us.txt build/records/model_hold.txt
python3 doc/plots/records.py hold build/records/model_hold.txt doc/plots/model_hold.png
```

The figures below come from the tree of 5aad901. The block runs took 116.4 s of ngspice CPU time, and the two model runs 8.0 s of wall time under Icarus. No random draw is made.

## Results

The window is the lowest zero less the highest one at the strobe, each bounded by the end taps (VREF0 0.9827 V and VREF31 1.8920 V), as level_window defines it. The margin is the worst distance from RBL to the column's own REFL at the strobe of the trimmed run, in the sense that reads right. The held one lies below VREF0 and the held zero above VREF31 after every hold, so the trim rule gives code 15 at 5 us (lowest one-code 0, highest zero-code 31), and the window is the ladder's whole span.

| Hold (us) | Held one (V) | Held zero (V) | Window (mV) | Margin at code 15 (mV) | Bits wrong |
|---|---|---|---|---|---|
| 1 | 0.8324 | 2.0214 | 909.3 | 592.7 | 0 of 64 |
| 2 | 0.8376 | 2.0213 | 909.3 | 587.5 | 0 of 64 |
| 5 | 0.8453 | 2.0213 | 909.3 | 579.9 | 0 of 64 |
| 10 | 0.8522 | 2.0211 | 909.3 | 573.0 | 0 of 64 |
| 20 | 0.8593 | 2.0208 | 909.3 | 565.8 | 0 of 64 |
| 50 | 0.8702 | 2.0188 | 909.3 | 555.0 | 0 of 64 |
| 100 | 0.8792 | 2.0156 | 909.3 | 546.0 | 0 of 64 |

Every read of the trimmed run is right, and the margin loses 46.7 mV from 1 to 100 us, all of it on the one's side. The one's storage node falls from 2.257 V at 1 us to 2.201 V at 5 us and 2.086 V at 100 us, and RBL of the one rises by 46.8 mV with it. The zero's node rises from 1.038 V to 1.101 V with the write bitline held at the complement, but a zero is held below the storage device's threshold over the read source, so its RBL falls by only 5.8 mV.

![window and margin against hold time](../plots/model_hold.png)

## Limits of the record

The cells are nominal, so the figures carry no mismatch. The hold curves come from one transistor run with the clock stopped and D at the complement. Row and column activity during the hold, which the pattern runs do include, is not part of the model's leakage.

The block runs load the read wordlines with the wiring of the 15 absent columns as the extracted column gave it (`benches/column_loads.spice`), while the schematic column carries none, so the model's reads follow a slower wordline than the schematic macro's. In the level runs of the margin bench's 20 samples at ff_hot on the schematic (`doc/records/model-trim.md`), RWL's half-swing rise came 0.50 to 0.54 ns after the clock's edge against 0.76 ns in the block runs, and the highest held one of a sample read 0.602 to 0.691 V against the model's 0.845 V. The model's levels therefore stand for the column with its drawn wordlines, and no whole-macro run of the new read path yet checks them.
