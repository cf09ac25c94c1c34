# Model's read with the wordline closed before the strobe

The real-number model (`model/saurel_model.sv`) integrates each read on RBL's capacitance by forward Euler, in steps of at most 20 ps. The cell's current flows from the start of the read to its end, where RBL takes one step for the wordline's fall. From there to the strobe only the 16 cells' leakage moves RBL, and the latch compares RBL with REFL at the strobe. The last step of each phase is cut to land on its edge. The current is the selected cell's, from a table against its storage node before the read, `vrs` and RBL, and the leakage of the 15 cells beside it, and every bitline's current flows into the model's read source. Each corner's parameter file comes from block runs on the column with its drivers (`saurel/modelruns.py`). The model bench compares the model's held one and zero at the strobe with the transistor column's after 5 us of hold, and model_agreement takes the larger error over the column's window between the two. It also reads a one and a zero in two words of mixed levels, and model_agreement_mixed takes the largest error there over the checkerboard's window.

## Timing

RWL rises as the clock rises and falls about 7 delay stages later, when the timing block's read window (`rwinb`) closes. SAE rises 11 stages after the clock's edge, so RBL is frozen when the latch decides. The model times every edge from RWL's rise and not from the clock's fall, so a read does not depend on the clock's high time.

| Parameter | Meaning | Source |
|---|---|---|
| `rwl_rise` | RWL's half-swing rise after the clock's rising edge | edge run |
| `sae_rise` | the strobe, SAE's crossing of a tenth of the supply, after RWL's rise | edge run |
| `q_delay` | Q's half-swing edge after the strobe | edge run |
| `v_precharge`, `read_delay` | RBL at the start of the read, and that start after RWL's rise | discharge run, line of a fresh one under a wordline that stays up |
| `read_end`, `end_kick` | the end of the read after RWL's rise, and RBL's step there | discharge run, lines of a fresh one and a fresh zero under the whole pulse |
| `c_rbl` | RBL's capacitance from 0.95 of the supply down to the edge run's one at the strobe | capacitance run |

The edge run reads a one, a zero and the one again, each after a 600 ns pause, and its figures are the means over the three reads. The bench prints RWL's half-swing fall after its rise as `rwl_fall_s` for comparison with `read_end`, which the file does not need.

## Read source

The storage devices' sources sit on `vrs`, which the read source holds a threshold below ladder tap 18. It rises while bitlines holding ones discharge into it, the more the more columns read a one, and each one then draws less. The model steps the source with the bitlines, four source steps to each bitline step, from rest at the start of every read:

    c_gate dgate/dt = gate_current(vrs, gate)
    c_vrs dvrs/dt = current + source_current(vrs, gate) - (vrs - decap) / r_zero
    c_decap ddecap/dt = (vrs - decap) / r_zero

Here `current` is the sum of the 16 bitlines' currents, and `gate` is the sink's gate.

| Parameter | Meaning | Source |
|---|---|---|
| `vrs_rest`, `gate_rest` | the source's operating point | source run, dc |
| `source_vrs`, `source_gate`, `source_current`, `gate_current` | the devices' current into `vrs` and into the gate, on grids through the rest point | source run, dc with both nodes forced |
| `c_vrs`, `c_gate`, `r_zero`, `c_decap` | the nodes' capacitances with the macro's load on `vrs`, and the decoupling's resistor and capacitance | source run, least squares on current pulses of 20 to 480 uA into `vrs` |
| `read_vrs` | the levels of `vrs` of the read table, 50 mV below rest to 250 mV above it | read run |

The source is back within 0.1 mV of rest 12 ns after the largest pulse, so the model starts every read at rest. The bench prints the model's largest miss of `vrs` over the pulses as `source_fit_mv`. It comes from the ringing after the pulses' sharp edges, and the peaks agree to a few millivolts.

The column runs simulate one or two columns and copy their currents into every net that the macro's columns share, `vrs`, both wordline buses, the precharge, reference and strobe lines, and the write drivers' clocks, for the columns that they leave out. The read table takes its levels of `vrs` from ideal sources. In the discharge run, each line has a read source of its own, loaded by copies of 15 more such cells and of the macro's 240 unselected cells, and by the vrs wiring of the load file. Its lines therefore fit the start and end of a read to a word of ones.

The mixed words of the bench are a single one in column 0 and the checkerboard with a one in column 0. Their runs simulate columns 0 and 1 and copy column 1 fourteen times, or both columns seven times.

## Start and end of a read

The table is a function of the storage node, `vrs` and RBL, but the cell's current grows with time while RWL rises and dies away while it falls, with RBL nearly still. Both edges are therefore fitted to lines of the discharge run, each a cell of the schematic with the drawn cell's wiring, that discharges a line of RBL's capacitance under the column's own wordline. The wordline is the mean pulse of the edge run's reads, each placed on its own half-swing rise, because the fall moves by some 20 ps from read to read while the cell still draws most of its current. Each line is held at the column's RBL at RWL's half-swing rise and let go there. The column's precharge and reference edges still move RBL while the wordline rises, so a line let go earlier started about 8 mV high.

- The table's lines take the pulse's rise and stay at its top. A fresh one's line first rises with the wordline's kick, peaks and then falls. The model's read starts at that peak (`v_precharge`), and `read_delay` places the start so that the model's own integration of the table, in its 20 ps steps, reaches the line's halfway level when the line does. Where a line passes a level of RBL, the table's current at that storage node and RBL is scaled at every level of `vrs` by the line's current over the static one at the line's `vrs`, because the charge that the falling line pulls out of the cell grows with the cell's current. The levels above a line's peak take the current at the highest level that the line passes.
- Two more lines, a fresh one and a fresh zero, take the whole pulse. `read_end` and `end_kick` are set so that the model's read of each, started as above, reaches that line's level at the strobe. The end stands in for the current's decay and the step for the charge that the falling wordline pulls out of RBL, through the read device and RBL's wiring to its own wordline.

The line's capacitor is `c_rbl` less one cell's share, which a probe line with an unselected cell gives in the read run (0.51 fF at tt), because the line's own cell adds that share back. `c_rbl` is taken over the swing of a read, 27.50 fF at tt against 27.90 fF between 0.9 and 0.45 of the supply, where the junctions are wider.

## Results

The whole run in the clean-clone `.ci/run` of b5ec268, pinned to two cores of this machine. The column is the extraction of the drawn column (`build/extracted/saurel_column.spice`, made by `make layout` and `signoff extract signoff/saurel_column.toml saurel_column`), and the other blocks are schematics. The CPU time is the ngspice time of the bench's block runs, with one run of another bench beside them.

| Corner | Column one / zero (V) | Model one / zero (V) | Window (mV) | rbl_error_pct | Column single / checkerboard one (V) | Model single / checkerboard one (V) | Checkerboard window (mV) | mixed_error_pct | RWL high (ns) | source_fit_mv | Bench CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.2446 / 1.7908 | 1.2312 / 1.7931 | 546.2 | 2.45 | 1.0384 / 1.1587 | 1.0272 / 1.1233 | 640.2 | 5.53 | 1.099 | 18.6 | 186 |
| ss_cold | 1.1068 / 1.5143 | 1.1308 / 1.5254 | 407.5 | 5.89 | 0.9619 / 1.0229 | 0.9751 / 1.0468 | 508.2 | 5.85 | 1.582 | 34.4 | 183 |
| ff_hot | 1.3217 / 1.9953 | 1.3074 / 1.9931 | 673.6 | 2.13 | 1.0585 / 1.2034 | 1.0438 / 1.1918 | 797.1 | 1.85 | 0.843 | 13.3 | 246 |
| sf_hot | 1.2157 / 1.9565 | 1.1804 / 1.9527 | 740.8 | 4.76 | 0.9048 / 1.0720 | 0.8935 / 1.0567 | 900.4 | 2.28 | 1.018 | 14.8 | 241 |
| fs_hot | 1.2131 / 1.6259 | 1.2187 / 1.6252 | 412.8 | 1.35 | 1.0904 / 1.1569 | 1.0716 / 1.1474 | 471.7 | 3.98 | 1.347 | 25.5 | 186 |

The worst corner of the uniform words is ss_cold, where the one reads 24.0 mV high, and of the mixed words also ss_cold, where the checkerboard's zero reads 29.7 mV high. Where the nfets are fast or typical (tt, ff_hot, sf_hot) the model's ones lie 11 to 35 mV low, most in the checkerboard at tt and in the word of ones at sf_hot. The model's read starts under a wordline already at its top, at the time that the discharge run's word of ones gives, and in a mixed word `vrs` holds back less of the cells' early current than in a word of ones. The zeros lie within 31 mV everywhere. SAE's rising edge lifts RBL by 2 to 3 mV before the strobe at tt, which the model does not follow.

## Planted fault

`tests/faults/bitcell_storage_narrow.patch` makes the schematic cell's storage nfet 0.42 um wide while the drawn column keeps 0.55 um. The read and discharge runs use the schematic cell, so the model's cell draws less current than the column's. Run on a scratch worktree of 76e878b with the patch applied (`signoff sim signoff/saurel.toml model --corner CORNER --out build/sim-fault-CORNER`), whose block runs and model are those of the final tree:

| Corner | Model one / zero (V) | One error (mV) | rbl_error_pct | mixed_error_pct |
|---|---|---|---|---|
| tt | 1.2936 / 1.7976 | 49.3 | 9.03 | 15.31 |
| ss_cold | 1.1839 / 1.5499 | 77.7 | 19.03 | 20.39 |
| ff_hot | 1.3839 / 1.9941 | 62.5 | 9.27 | 14.85 |
| sf_hot | 1.2747 / 1.9558 | 59.4 | 8.02 | 14.60 |
| fs_hot | 1.2676 / 1.6308 | 54.8 | 13.28 | 14.32 |

model_agreement misses its 10% limit at ss_cold and fs_hot, where the window is narrowest, so the fault is caught by the row that the configuration names. model_agreement_mixed misses at every corner.

## History

The first model of the drawn column (storage nfet 0.55/8 on VSS, strobe after RWL had fallen) agreed within 2.90% at ss_cold in the pinned whole run of 978be5c. Its wordline edges were fitted to the column's own reads. The model of the raised read source with the strobe inside the wordline's pulse (tree of 7ae9517) agreed within 2.31% at fs_hot on the schematic, which then carried no wiring.

Trial runs of the bench at tt on the extracted column found four errors in the discharge run on the way to the present model:

- Lines let go at the precharge's release, with no vrs wiring on their read sources and the wordline of the first read, which came straight after a write and fell 17 ps early, left the one 73 mV high (12.4%).
- The vrs wiring of the load file and RBL's coupling to its own wordline brought that to 7.9%.
- Lines held until RWL's half-swing rise, the mean pulse and `c_rbl` over a read's swing gave 4.7%.
- The line's own cell was counted twice in its capacitance, and the copies of the other columns' current had all of the vrs wiring behind them. With both mended the error fell to 1.1%.

The model without a read source of its own missed the mixed words by up to 26.4% at tt, and the column runs' fixed loads had closed the wordline 19 ps late (note "Model's one in a word of mixed levels").
