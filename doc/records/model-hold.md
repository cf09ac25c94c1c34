# Window and margin against hold time

A held one and a held zero must read right at the trimmed code after any hold that the line buffer sees, and the rated hold is 5 us. This record holds both levels for up to 100 us in the real-number model at ff_hot (ff, 1.98 V, 70 C), the corner with the fastest leakage, and reads them with the latch at the code that the trim rule gives at 5 us. It is too long for CI, because the transistor hold curves must reach 100 us.

## Run

The model's parameter file comes from the block runs on the extracted column (`build/extracted/saurel_column.spice`) at ff_hot, with the hold run extended from the bench's 20 us to 100 us. Past the last point of a hold curve the model holds a level flat, so without the longer run every hold beyond 20 us would read as 20 us. The record then runs the model twice with the level runs' sequence (ones and then zeros written into rows 0 and 15, held with D at the complement and read after each hold). The first run, at code 9, gives RBL at the strobe after each hold, and the trim rule on the 5 us levels gives the code. The second run reads the same holds at that code.

```
make model-hold
```

This target of the Makefile runs:

```
SIGNOFF_NETLIST=$PWD/build/extracted/saurel_column.spice python3 -m saurel.records params build/records/params_ff_hot_100us.txt ff_hot --hold 100e-6
python3 -m saurel.records hold build/records/params_ff_hot_100us.txt build/records/model_hold.txt
python3 doc/plots/records.py hold build/records/model_hold.txt doc/plots/model_hold.png
```

The figures below come from the working tree of 978be5c, with `saurel/records.py` added, and the parameter file was made from the column's extraction in that tree. The block runs took 44.8 s of ngspice CPU time, and the two model runs 6.4 s of wall time under Icarus. No random draw is made.

## Results

The window is the lowest zero less the highest one at the strobe, each bounded by the end taps (VREF0 0.9827 V and VREF31 1.8920 V), as level_window defines it. The margin is the worst distance from RBL to the column's own REFL at the strobe of the trimmed run, in the sense that reads right. The trim rule gives code 8 at 5 us (lowest one-code 0, highest zero-code 16).

| Hold (us) | Held one (V) | Held zero (V) | Window (mV) | Margin at code 8 (mV) | Bits wrong |
|---|---|---|---|---|---|
| 1 | 0.7509 | 1.4689 | 486.3 | 252.1 | 0 of 64 |
| 2 | 0.7509 | 1.4689 | 486.3 | 252.1 | 0 of 64 |
| 5 | 0.7509 | 1.4689 | 486.2 | 252.0 | 0 of 64 |
| 10 | 0.7509 | 1.4687 | 486.1 | 251.9 | 0 of 64 |
| 20 | 0.7510 | 1.4685 | 485.8 | 251.6 | 0 of 64 |
| 50 | 0.7511 | 1.4678 | 485.1 | 250.9 | 0 of 64 |
| 100 | 0.7512 | 1.4666 | 484.0 | 249.8 | 0 of 64 |

Every read of the trimmed run is right, and the window loses 2.3 mV from 1 to 100 us. The held one lies below VREF0, so the window is set by the zero alone. Most of the loss comes from the zero, whose storage node rises from 1.1957 V at 5 us to 1.1979 V at 100 us with the write bitline held at the complement, while the one's node falls by only 0.8 mV (2.0392 to 2.0384 V). The model's 5 us figures agree with the transistor level run of `pattern_trim` at ff_hot (held one 0.745 V, held zero 1.465 V, window 482 mV, code 8) to within 6 mV, and its margin with retention_5us (248.9 mV) to within 3.1 mV.

![window and margin against hold time](../plots/model_hold.png)

## Limits of the record

The cells are nominal, so the figures carry no mismatch. The hold curves come from one transistor run with the clock stopped and D at the complement. Row and column activity during the hold, which the pattern runs do include, is not part of the model's leakage.
