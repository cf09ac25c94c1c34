# Model's read on the raised read source

The real-number model (`model/saurel_model.sv`) integrates each read on RBL's capacitance, by forward Euler in steps of at most 20 ps, from the start of the read to the strobe, and the last step is cut to land on the strobe. The current is the selected cell's, from a table against its storage node before the read and RBL, and the leakage of the 15 cells beside it. Each corner's parameter file comes from block runs on the column with its drivers (`saurel/modelruns.py`). The model bench compares the model's held one and zero at the strobe with the transistor column's after 5 us of hold, and model_agreement takes the larger error over the column's window between the two.

## Timing

The strobe is SAE's rise, 13 delay stages after the clock's rising edge and inside the read wordline's pulse, so the model times it from RWL's rise and not from the clock's fall. A read lasts `sae_rise - read_delay` whatever the clock's high time, and RWL is still up when the latch decides.

| Parameter | Source |
|---|---|
| `rwl_rise` | RWL's half-swing rise after the clock's rising edge, column run |
| `sae_rise` | SAE's crossing of a tenth of the supply after RWL's rise, column run. The level runs read RBL there |
| `q_delay` | Q's half-swing edge after that crossing, column run |
| `v_precharge`, `read_delay` | the start of a fresh one's read in the discharge run (below) |

## Read source

The storage devices' sources sit on `vrs`, which the read source holds a threshold below ladder tap 17. It rises while bitlines holding ones discharge into it, and the more columns read a one, the more it rises. In column runs of the reference sequence at tt on the schematic, with the draw of the absent columns set by hand to none, 7 and 15 columns (tree of 7ae9517), `vrs` rose from 0.466 V by 15, 67 and 105 mV, and the held one stood at 0.562, 0.588 and 0.672 V at the strobe.

The model has no `vrs` node. Its table is taken as the macro sees it when all 16 columns read the same level:

- The column runs carry the read source on the ladder's tap, and an F source copies column 0's current into `vrs` once for each absent column.
- The read table's stepped bitline sits at a copy of the idle read source's level, because its cells, one a storage-node level, together draw far more than a column does.
- In the discharge run, each storage-node level has a cell that discharges a line of `c_rbl` from the column's release level under the column's own wordline. Each line has a read source of its own, loaded by copies of 15 more such cells and of the macro's 240 unselected cells. The table takes the line's current as it passes each grid level, so a one's row carries the rise of `vrs` as it comes in a read where every column reads a one.

The model is therefore right for words in which every column holds the same value, which are the words of the level runs, the model bench, the records and the controller bench's probes. With fewer ones in the word, `vrs` rises less, a one discharges further and a zero droops no more, so for a mixed word the model reads both levels on the pessimistic side.

## Start of a read

The table is a function of the storage node and RBL, but for the first few hundred picoseconds the cell's current grows with time while RWL rises (0.7 ns from half swing to 0.95 of the supply at tt), and RBL hardly moves. A fresh one's line in the discharge run first rises with the wordline's kick, peaks and then falls. The model's read starts at that peak level (`v_precharge`), and `read_delay` places the start so that the model's own integration of the table, in its 20 ps steps, reaches the line's halfway level when the line does. The levels above a line's peak take the current at the highest level that the line passes, because the stepped sweep's current there, with the wordline long up, is many times what the cell draws at the start.

Two errors were found on the way, both in trial runs of `python3 -m saurel.modelbench` on the schematic:

- The capacitance run drew its test current through the strobe, whose kick moves RBL by about 0.5 V at tt, and gave `c_rbl` 31.4 fF in place of 27.0 fF. The model's one then read 66 mV high at tt. The ramps now start 10 ns after the rising edge, after the strobe and the latch's reset.
- With the stepped sweep's current above a line's peak, the model's read of a one started at 5 uA where the column drew almost none, and the one read 79 mV low at ss_cold (7.6% of the window). The rule above replaced it.

## Results

`taskset -c 4,5 signoff sim signoff/saurel.toml model --corner CORNER --schematic --out build/sim-model-CORNER`, one corner a run, on the tree of 7ae9517. The column is the schematic, with its estimated wiring, until the redrawn column is extracted.

| Corner | Column one / zero (V) | Model one / zero (V) | Window (mV) | rbl_error_pct | Bench CPU (s) |
|---|---|---|---|---|---|
| tt | 0.6723 / 1.8218 | 0.6810 / 1.8308 | 1149.5 | 0.79 | 107 |
| ss_cold | 0.5279 / 1.5721 | 0.5405 / 1.5712 | 1044.1 | 1.20 | 113 |
| ff_hot | 0.8494 / 2.0141 | 0.8452 / 2.0213 | 1164.7 | 0.62 | 111 |
| sf_hot | 0.7505 / 2.0028 | 0.7518 / 2.0096 | 1252.4 | 0.54 | 89 |
| fs_hot | 0.7860 / 1.6421 | 0.8058 / 1.6481 | 856.2 | 2.31 | 82 |

The worst corner is fs_hot, where the one reads 19.8 mV high. The zero reads up to 9 mV high at every corner but ss_cold, because the discharge run's lines peak a few millivolts above the column's RBL (6 mV at tt). The two corner pairs ran side by side on cores 4 and 5, so the CPU seconds compare only roughly.

The model of the previous read path (storage nfet 0.55/8 on VSS, strobe after RWL had fallen) agreed within 2.90% at ss_cold on the extracted column, in the pinned whole run of 978be5c. Its fit of both wordline edges went with that read path.
