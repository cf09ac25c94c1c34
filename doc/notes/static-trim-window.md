# One trim code over supply on the drawn column

The conditions testbench programs one code from the production trim and then reads held ones and zeros with it at 1.62 and 1.98 V, 0 and 70 C (`doc/notes/production-trim.md`). The row static_trim_margin requires REFL and RBL to differ by at least 50 mV in the right sense at the strobe of every read. The schematic met it with 52.0 mV at ss, and the extracted column misses it. In the clean-clone run of d2f82ad (`.ci/run`, bench `conditions`) the worst reads were:

| Corner | Code | Worst read | Margin (mV) | Wrong bits |
|---|---|---|---|---|
| ss_cold | 16 | zero, 1.98 V, 0 C | -7.5 | 32 |
| sf_hot | 8 | zero, 1.98 V, 0 C | -17.4 | 32 |
| fs_hot | 15 | one, 1.62 V, 70 C | 48.7 | 0 |

The wrong bits are the first ones read after the hold at 1.62 V. They were 30 to 35 mV in the right sense and latched after the check, as at a low code in `doc/notes/access-low-reference.md`. Note that fs_hot also falls short of the limit, by 1.3 mV. The late ones were mended in the latch (note "Output latched late at ss_cold after trim"), and on commit 685a25a the conditions bench at sf reads every bit right, while the margin at 1.98 V and 0 C stays at -17.4 mV (`signoff sim signoff/saurel.toml conditions --corner sf_hot`).

## Cause

Every ladder tap is a fixed fraction of VDD, so one code puts REFL at the same fraction of the supply under every condition. That code can serve all four conditions only if the highest one, as a fraction of the supply, lies below the lowest zero by 50 mV on each side, which is 0.031 of the supply at 1.62 V plus 0.025 at 1.98 V, or 0.056. Because REFL can only sit at a tap, up to one code step (0.0148) more is needed before a code is sure to fall inside. The highest one is read at 1.62 V and 70 C and the lowest zero at 1.98 V and 0 C. RBL just before SAE in the held runs of the clean-clone run, as a fraction of the supply:

| Corner | One, 1.62 V, 70 C | Zero, 1.98 V, 0 C | Separation | Zero's storage node (V) |
|---|---|---|---|---|
| ss_cold | 0.7145 | 0.7292 | 0.0147 | 1.217 to 1.309 |
| sf_hot | 0.5920 | 0.6039 | 0.0119 | 1.221 to 1.333 |
| fs_hot | 0.6885 | 0.7588 | 0.0703 | 1.117 to 1.224 |

A written zero stops where the write pfet turns off, at its threshold with body effect, so its storage node sits at a level in volts rather than a fraction of the supply. It is highest when cold and at the higher supply (at sf 1.22 V at 1.62 V and 70 C, 1.28 V at 1.62 V and 0 C, 1.33 V at 1.98 V and 0 C), and the 8 um storage device still conducts strongly there (design review S4). At sf and 1.98 V, 0 C a zero discharges RBL by 0.396 of the supply, while a one at 1.62 V, 70 C discharges it by 0.408. At sf a one discharges RBL 1.3 to 1.8 times as far as a zero under the same condition, but between these two conditions the ratio is only 1.03. With separations of 0.015 and 0.012 at ss and sf, even a perfectly placed code leaves about 10 mV on each side.

## Attempts

Each attempt ran the conditions testbench (`saurel.benches.conditions`) on the whole macro through a short script in the build folder (`build/window/run.py`, not committed, like the other scripts named below). The script sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_CORNER as signoff does, with each corner's header taken from the signoff run. The netlist is the extraction of d2f82ad (`build/extracted/saurel_column.spice`), or a copy of it with the 16 cells' devices edited by hand through `build/window/edit.py`, which finds the read nfets, storage nfets, write pfets, REFL's held-off devices and the two MIM capacitors by their nets. Each run is named below and writes to `build/window/runs/RUN/CORNER/`, and `build/window/table.py` prints its levels.

### 1. Zeros searched at 1.98 V

The production procedure searched the zeros at 1.98 V and 0 C, where the lowest zero sits, and the ones as before at 1.62 V and 70 C (run `zeros198`, `python3 build/window/run.py zeros198 sf_hot build/window/netlists/base.spice conditions --zeros-vdd 1.98`).

| Corner | Code | 1.62 V, 0 C | 1.62 V, 70 C | 1.98 V, 0 C | 1.98 V, 70 C | Wrong bits |
|---|---|---|---|---|---|---|
| sf_hot | 7 | 57.2 mV | 9.8 mV | 12.2 mV | 199.4 mV | 48 |

Both searches stop at code 7, and the worst margin rises from -17.4 to 9.8 mV. The lower code leaves the ones at 1.62 V less overdrive, and 48 of them latch late. The searches can only place the code, and the separation leaves no more than about 10 mV on each side. The runs at ss and fs were therefore not made. The rule applied to the recorded levels of the clean-clone run (`python3 build/window/rule.py` on its conditions folders) gives code 15 at ss with 5.5 mV to the one at 1.62 V, 70 C, and the same code 15 at fs. At sf the same arithmetic gives 9.6 and 12.3 mV against the 9.8 and 12.2 mV simulated.

### 2. Wider read device

The 16 read nfets were made 1 um wide in place of 0.55 um (the kit's 1/0.15 bin), and REFL's 16 held-off devices with them, so that both lines keep the same drain load (run `read1`, netlist `edit.py ... read=1`).

| Corner | Code | 1.62 V, 0 C | 1.62 V, 70 C | 1.98 V, 0 C | 1.98 V, 70 C | Wrong bits |
|---|---|---|---|---|---|---|
| sf_hot | 10 | 32.0 mV | 36.9 mV | -14.7 mV | 157.1 mV | 0 |

The separation grows from 0.0119 to 0.0153 only. The read nfet's W/L is about 50 times that of the 0.55/8 storage device in series with it, so the storage device sets the current of a one as much as that of a zero, and the wider drains load both lines (the one at 1.62 V, 70 C rises from 0.959 to 1.005 V). The ones at 1.62 V latch in time at the higher code 10. Not run at ss and fs.

### 3. Low-threshold write pfet

The write pfet of every cell was made a sky130_fd_pr__pfet_01v8_lvt of the same 0.42/1 um, a characterized bin of that device (run `lvt`, netlist `edit.py ... lvt`). A zero is then written down to 0.95 to 1.04 V at sf, and its read current falls far more than a one's.

| Corner | Code | 1.62 V, 0 C | 1.62 V, 70 C | 1.98 V, 0 C | 1.98 V, 70 C | Wrong bits |
|---|---|---|---|---|---|---|
| ss_cold | 20 | 138.4 mV | 127.3 mV | 167.3 mV | 207.6 mV | 0 |
| sf_hot | 13 | 191.4 mV | 156.0 mV | 228.9 mV | 311.0 mV | 0 |
| fs_hot | 23 | 190.1 mV | -25.2 mV | 228.3 mV | -66.4 mV | 48 |

At fs the low-threshold pfet leaks enough in the 5 us hold to change which temperature is worst for a zero. With the write bitline at the complement, the zero's storage node reaches 1.12 V at 1.62 V, 70 C and 1.19 V at 1.98 V, 70 C, against 0.77 V at 0 C, and a one falls from 1.67 to 1.52 V at 1.62 V, 70 C. The zero search at 0 C reaches code 31, and the midpoint 23 lies above the hot zero.

With this device the procedure must therefore also search the zeros at 70 C, in the same temperature step as the ones, and keep the lower of the two zero-codes (`run.py ... --zeros-hot`). At fs this programs code 19, and the worst margin is 51.8 mV at 1.98 V, 70 C with no wrong bit (run `lvt_both`). At ss and sf the 70 C search gives higher zero-codes than the 0 C one (27 against 25 and 23 against 20), so the code and the runs above are unchanged (`rule.py` on `runs/lvt`).

In the retention testbench at ff_hot no bit was wrong after 5 or 20 us, and the margin after 5 us grew from 249.1 to 386.2 mV. The zero's storage node, however, rises from 0.90 V after 5 us to 1.26 V after 20 us, and the margin after 20 us falls to 28.4 mV (run `lvt`, bench `retention`). The margin at fs and the stretch retention are both limited by the pfet's leakage, so the same device was tried at the next characterized length, 0.42/2 um (run `lvt_l2`, netlist `edit.py ... lvt writel=2`, zeros searched at both temperatures, and run `lvt_l2_prod` at fs with the production procedure unchanged).

| Corner | Procedure | Code | 1.62 V, 0 C | 1.62 V, 70 C | 1.98 V, 0 C | 1.98 V, 70 C | Wrong bits |
|---|---|---|---|---|---|---|---|
| ss_cold | either | 18 | 91.4 mV | 87.0 mV | 106.2 mV | 149.6 mV | 0 |
| sf_hot | either | 10 | 145.3 mV | 95.6 mV | 164.4 mV | 256.5 mV | 0 |
| fs_hot | zeros also at 70 C | 20 | 180.8 mV | 127.2 mV | 225.5 mV | 152.6 mV | 0 |
| fs_hot | production | 21 | 156.7 mV | 103.0 mV | 195.9 mV | 122.9 mV | 0 |

At ss and sf both procedures program the same code (`rule.py` on `runs/lvt_l2`). The longer device leaks about a third as much, and it leaves a zero somewhat higher at the end of the write window (1.10 to 1.16 V at sf). At fs the highest zero-code at 70 C (25) now lies 10 codes above the lowest one-code (15), so the midpoint of the production procedure stays well below the hot zero. In the retention testbench at ff_hot no bit was wrong, and the margin was 363.7 mV after 5 us and 253.4 mV after 20 us, where the zero's storage node rose from 0.96 to 1.08 V.

The level rows hold with both lengths. The figures below come from the level run of `pattern_trim` (runs `lvt_levels` and `lvt_l2_levels`, `run.py ... levels`), and at ff_hot from the level runs of the retention runs `lvt` and `lvt_l2`.

| Corner | Write pfet | Window (mV) | Code 31 less one (mV) | Zero less code 0 (mV) | Zero drift (mV) |
|---|---|---|---|---|---|
| tt | lvt 0.42/1 | 744.1 | 860.0 | 744.1 | 3.75 |
| ss_cold | lvt 0.42/1 | 387.2 | 506.4 | 624.8 | 3.07 |
| ff_hot | lvt 0.42/1 | 768.2 | 1097.0 | 768.2 | 3.93 |
| sf_hot | lvt 0.42/1 | 701.4 | 1063.8 | 701.4 | 4.04 |
| fs_hot | lvt 0.42/1 | 206.4 | 413.2 | 537.1 | 2.83 |
| tt | lvt 0.42/2 | 631.4 | 880.9 | 631.4 | 3.68 |
| ss_cold | lvt 0.42/2 | 307.5 | 518.4 | 533.1 | 3.07 |
| ff_hot | lvt 0.42/2 | 714.2 | 1118.0 | 714.2 | 3.96 |
| sf_hot | lvt 0.42/2 | 561.8 | 1081.7 | 561.8 | 3.96 |
| fs_hot | lvt 0.42/2 | 302.5 | 433.4 | 612.9 | 2.85 |

The limits are 160 mV for the first three figures and 5 mV for the drift (level_zero_drift). On the extracted column of the clean-clone run the worst were 196.9 mV (window, ss_cold), 466.9 mV (fs_hot), 423.9 mV (sf_hot) and 4.64 mV (ff_hot).

### 4. Longer storage device

The 16 storage nfets were made two 0.55/8 units in series (0.55/16), alone (run `storage2`, netlist `edit.py ... storage=2`) and with both bitline capacitors removed as well (run `storage2_nocap`, `edit.py ... storage=2 nocap`), so that a zero's current falls while the lighter lines keep a one's swing. At sf the production trim found no code in either run: the held one at 1.62 V and 70 C and the held zero at 1.62 V and 0 C came within 3 mV of each other (1.135 and 1.137 V, and 1.016 and 1.018 V without the capacitors), so the codes cross and every bit counts as wrong. The storage device sets the current of a one as well as a zero, so a longer one slows both, and the narrower swing leaves less room. Not run at ss and fs.

## Conclusion

With this cell the row is out of reach of the procedure alone and of the cell's sizes. A zero written through a standard pfet sits at a fixed voltage that is highest at 1.98 V and 0 C, and it discharges RBL there about as far as a one does at 1.62 V and 70 C, so no single code can keep 50 mV to both. Searching the zeros at 1.98 V places the code best and still gives 9.8 mV at sf, and 5.5 mV at ss by the recorded levels. A wider read device does not help, because the long storage device sets both currents, and a longer storage device closes the window altogether.

The row is met at ss_cold, sf_hot and fs_hot by one change in the bit cell, a write pfet of the kit's low-threshold kind, sky130_fd_pr__pfet_01v8_lvt, W 0.42 um and L 2 um, in place of sky130_fd_pr__pfet_01v8, 0.42/1. With the production procedure unchanged the worst margins are then 87.0 mV at ss, 95.6 mV at sf and 103.0 mV at fs, with no wrong bit, and retention at ff_hot and the level rows hold, as above. The specification names a long-channel pfet_01v8 as the write device, so this change is not made. It is the change to put to the customer, and until then static_trim_margin stays on `signoff/pending` with its best figure on the drawn cell.

The 0.42/1 um low-threshold pfet meets the row only if the zeros are also searched at 70 C, and then with 1.8 mV to spare at fs and 28.4 mV left after a 20 us hold, so the longer device would be preferred. A zero search at 70 C as well as at 0 C, keeping the lower zero-code, would guard the code against a hot zero in the same way with the longer device (127.2 mV at fs). The tester already visits 70 C for the ones, but the controller would have to keep the lower of two zero-codes.

These figures come from the extraction of d2f82ad with the devices edited by hand. The redrawn write device is 1 um longer, and its extraction, the margin testbench under mismatch, the pattern rows, the access and trip testbenches and the model's parameters have not been run with it.

## Resolution

The row is now met by a change of the read path rather than of the write device (`doc/notes/read-path-study.md`). The storage device is 0.55/0.5 um with its source on the read source vrs, which a follower from ladder tap 18 holds a threshold below 0.763 of the supply, so a zero's storage device is nearly off and its RBL stays near the precharge, which is a share of the supply like the taps. The read wordline closes 7 delay stages and the strobe rises 11 stages after the rising clock edge. With the production procedure unchanged, the conditions bench on the extraction of the generated column programs code 22 at ss, 18 at sf and 24 at fs, reads every held one and zero right at 1.62 and 1.98 V, 0 and 70 C, and keeps a worst margin of 174.7 mV at ss, 191.8 mV at sf and 167.1 mV at fs (`signoff sim signoff/saurel.toml conditions --corner CORNER` on commit 254122d). The attempt records that stood for the row's out_of_reach key were removed with the key.
