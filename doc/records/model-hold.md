# Window and margin against hold time

A held one and a held zero must read right at the trimmed code after any hold that the line buffer sees, and the rated hold is 5 us. This record holds both levels for up to 100 us in the real-number model at ff_hot (ff, 1.98 V, 70 C), the corner with the fastest leakage, and reads them with the latch at the code that the trim rule gives at 5 us. It is too long for CI, because the transistor hold curves must reach 100 us.

## Run

The model's parameter file comes from the block runs on the extracted column (`build/extracted/saurel_column.spice`, made by `make layout` and `signoff extract signoff/saurel_column.toml saurel_column`) at ff_hot, with the hold run extended from the bench's 20 us to 100 us. Past the last point of a hold curve the model holds a level flat, so without the longer run every hold beyond 20 us would read as 20 us. The record then runs the model twice with the level runs' sequence (ones and then zeros written into rows 0 and 15, held with D at the complement and read after each hold). The first run, at code 9, gives RBL at the strobe after each hold, which does not depend on the code, and the trim rule on the 5 us levels gives the code. The second run reads the same holds at that code.

```
make model-hold
```

This target of the Makefile runs:

```
SIGNOFF_NETLIST=$PWD/build/extracted/saurel_column.spice python3 -m saurel.records params build/records/params_ff_hot_100us.txt ff_hot --hold 100e-6
python3 -m saurel.records hold build/records/params_ff_hot_100us.txt build/records/model_hold.txt
python3 doc/plots/records.py hold build/records/model_hold.txt doc/plots/model_hold.png
```

The figures below come from the tree of 1b4c64c, whose model steps the read source with the bitlines (note "Model's read with the wordline closed before the strobe"). The block runs took 139.0 s of ngspice CPU time, and the two model runs 64.3 s of wall time under Icarus. No random draw is made.

## Results

The window is the lowest zero less the highest one at the strobe, each bounded by the end taps (VREF0 0.9827 V and VREF31 1.8920 V), as level_window defines it. The margin is the worst distance from RBL to the column's own REFL at the strobe of the trimmed run, in the sense that reads right. The held zero lies above VREF31 after every hold, so the highest zero-code is 31. The held one lies above VREF0, and at 5 us it reads right from code 12 up, so the rule gives code 21.

| Hold (us) | Held one (V) | Held zero (V) | Window (mV) | Margin at code 21 (mV) | Bits wrong |
|---|---|---|---|---|---|
| 1 | 1.2983 | 1.9933 | 593.7 | 309.6 | 0 of 64 |
| 2 | 1.3017 | 1.9932 | 590.3 | 306.1 | 0 of 64 |
| 5 | 1.3071 | 1.9929 | 584.9 | 300.7 | 0 of 64 |
| 10 | 1.3119 | 1.9923 | 580.1 | 295.9 | 0 of 64 |
| 20 | 1.3170 | 1.9911 | 575.0 | 290.8 | 0 of 64 |
| 50 | 1.3247 | 1.9878 | 567.3 | 283.2 | 0 of 64 |
| 100 | 1.3308 | 1.9816 | 561.2 | 277.0 | 0 of 64 |

Every read of the trimmed run is right, and the margin loses 32.6 mV from 1 to 100 us, all of it on the one's side. The one's storage node falls from 2.259 V at 1 us to 2.208 V at 5 us and 2.095 V at 100 us, and RBL of the one rises by 32.5 mV with it. The zero's node rises from 1.117 V to 1.155 V with the write bitline held at the complement, and its RBL falls by 11.7 mV, but it stays above VREF31 and costs neither the window nor the margin.

![window and margin against hold time](../plots/model_hold.png)

## Limits of the record

The cells are nominal, so the figures carry no mismatch. The hold curves come from one transistor run with the clock stopped and D at the complement. Row and column activity during the hold, which the pattern runs do include, is not part of the model's leakage.

The model follows the column runs of its block runs, in which the columns left out copy the currents of the simulated ones into every shared net. The level runs of the margin bench's 20 samples at ff_hot on the extracted macro, in the whole run of 1b4c64c (`doc/records/model-trim.md`), give held ones that average 1.320 V with mismatch, 13 mV above the nominal model's 1.307 V at 5 us. The margins above are those of a nominal column.
