# Read-path study

The drawn column of a4f5548 met every locked row, but a part trimmed by the production procedure could not keep 50 mV of margin with one code over the supply and temperature ranges (static_trim_margin -17.4 mV at sf), its cell took 48.3 um2, and its access was 5.2 ns at ss_cold. All three came from the stored zero. The write pfet leaves a zero at its threshold with body effect, 1.1 to 1.3 V, so the zero's storage device conducts, and the 0.55/8 um storage device, the MIM capacitors on RBL and REFL and the strobe after the wordline's fall were all there to slow a discharge that the zero shares. This study weighed the ways out on the schematic before anything was drawn.

## Method

`benches/study/readpath.py` types out one deck a run and runs it (`python3 benches/study/readpath.py table 4`, about 15 minutes on four cores, runs in `build/study/`). `python3 benches/study/readpath.py decks` writes each candidate's deck at tt into `benches/study/`. Each deck holds two columns of 16 or 64 cells of the candidate, column a writing a one and column b a zero into row 0 while the other cells hold the opposite value. Both then hold for 5 us with WBL at the complement and are read once. The clock, the row driver's gates for row 0, the write-bitline drivers, the precharge and the latch are the macro's own cells, and fourteen more columns of one cell each read ones into the same read source. The reference is an ideal level, because the ladder is not under study. RBL's wiring and the wordlines' loads are those of the drawn columns' extractions, 22 fF over 16 cells for the candidate "today" and 4.3 fF plus 0.45 fF a cell (11.55 fF over 16 cells) for the shorter cell.

The figures are:

- the zero's storage node 5 ns after its write window has closed,
- the one's and the zero's RBL as SAE passes a tenth of the supply, as a share of the supply, at ss, sf and fs, 1.62 and 1.98 V, 0 and 70 C, and the static window, the lowest zero less the highest one over those twelve conditions, which is what one trim code has to fit in,
- the separation of a one and a zero, (I1 - I0) / C_RBL, taken as the growth of the two RBL levels' difference while RWL is above 0.9 of the supply, over that time, on 16 and on 64 cells at ss_cold and fs_hot, 1.62 V,
- the storage nodes after 20 us of hold at ff_hot,
- the window (zero less one at the strobe) over 20 mismatch samples at fs_hot, 1.62 V and 70 C, where a held one is weakest and no locked row draws samples.

## Candidates

| Candidate | Storage device and source | Timing | REFL |
|---|---|---|---|
| today | 0.55/8 at ground | strobe after RWL falls, past the falling clock edge | 16 held-off devices and a 2 x 2 um MIM, as RBL |
| short | 0.55/0.5 at ground | RWL closed 7 and SAE rising 11 delay stages after the rising edge | lumped, as much as RBL's wire and drains |
| ideal_source | 0.55/0.5 on an ideal 0.45 V | as short | as short |
| follower | 0.55/0.5 on saurel_readsource from ladder tap 18 (0.763 of the supply) | as short | as short |
| follower_tap17, follower_tap20 | as follower, from taps 17 (0.748) and 20 (0.793) | as short | as short |
| follower_mim | as follower, with a 2 x 2 um MIM capacitor on each storage node | as short | as short |

The write device is a pfet_01v8 of 0.42/1 um in every candidate, and every size is a characterized bin.

## Results

Run of the study script of commit 5868c4d (schematic cells, figures of `build/study/table.json`):

| Candidate | Highest one (of VDD) | Lowest zero (of VDD) | Static window (of VDD) | 16 cells, ss_cold / fs_hot (mV/ns) | 64 cells, ss_cold / fs_hot (mV/ns) | One and zero after 20 us at ff_hot (V) | Window at fs_hot over 20 samples, mean / sigma / lowest (mV) |
|---|---|---|---|---|---|---|---|
| today | 0.679 | 0.626 | -0.053 | 74 / 88 | 27 / 31 | 2.030 / 1.156 | 292 / 27 / 233 |
| short | 0.036 | 0.016 | -0.019 | 46 / 863 | 447 / 574 | 2.150 / 1.010 | 926 / 62 / 814 |
| ideal_source | 0.777 | 0.944 | 0.167 | 545 / 474 | 214 / 182 | 2.149 / 1.027 | 413 / 70 / 279 |
| follower | 0.705 | 0.976 | 0.271 | 593 / 539 | 230 / 206 | 2.149 / 1.056 | 515 / 61 / 396 |
| follower_tap17 | 0.678 | 0.964 | 0.286 | 632 / 580 | 246 / 223 | 2.149 / 1.051 | 558 / 62 / 439 |
| follower_tap20 | 0.758 | 0.993 | 0.235 | 506 / 457 | 194 / 174 | 2.149 / 1.065 | 434 / 57 / 321 |
| follower_mim | 0.741 | 0.991 | 0.250 | 490 / 473 | 186 / 180 | 2.132 / 1.033 | 455 / 51 / 360 |

The separation of "short" on 16 cells at ss_cold is low only because both lines have reached ground by then.

The chosen candidate at each condition, with today's cell beside it:

| Corner | VDD | T | Zero's storage node (V), follower / today | One at the strobe (of VDD), follower / today | Zero at the strobe (of VDD), follower / today | RWL high (ns), follower / today |
|---|---|---|---|---|---|---|
| ss_cold | 1.62 | 0 | 1.110 / 1.235 | 0.626 / 0.630 | 1.001 / 0.768 | 1.49 / 3.57 |
| ss_cold | 1.62 | 70 | 1.021 / 1.189 | 0.657 / 0.679 | 1.003 / 0.804 | 1.56 / 3.66 |
| ss_cold | 1.98 | 0 | 1.179 / 1.276 | 0.638 / 0.432 | 1.005 / 0.746 | 0.97 / 3.76 |
| ss_cold | 1.98 | 70 | 1.092 / 1.237 | 0.639 / 0.532 | 0.995 / 0.794 | 1.11 / 3.80 |
| sf_hot | 1.62 | 0 | 1.143 / 1.254 | 0.539 / 0.471 | 0.976 / 0.652 | 1.33 / 3.53 |
| sf_hot | 1.62 | 70 | 1.044 / 1.193 | 0.585 / 0.543 | 1.009 / 0.718 | 1.34 / 3.64 |
| sf_hot | 1.98 | 0 | 1.199 / 1.300 | 0.544 / 0.289 | 1.002 / 0.626 | 0.89 / 3.75 |
| sf_hot | 1.98 | 70 | 1.099 / 1.245 | 0.577 / 0.398 | 1.016 / 0.712 | 0.94 / 3.78 |
| fs_hot | 1.62 | 0 | 1.037 / 1.146 | 0.687 / 0.579 | 1.013 / 0.783 | 1.19 / 3.73 |
| fs_hot | 1.62 | 70 | 0.945 / 1.091 | 0.705 / 0.644 | 1.016 / 0.826 | 1.28 / 3.78 |
| fs_hot | 1.98 | 0 | 1.119 / 1.191 | 0.662 / 0.374 | 1.005 / 0.769 | 0.84 / 3.84 |
| fs_hot | 1.98 | 70 | 1.016 / 1.140 | 0.689 / 0.485 | 1.019 / 0.818 | 0.96 / 3.85 |

A shorter storage device alone (short) makes the cell small and fast, but a zero then discharges RBL nearly as far as a one and no code fits. Raising the storage devices' source is what turns a zero off: its storage node, 0.95 to 1.2 V, then sits below the threshold with body effect, and its RBL stays within 3% of the precharge at every condition. A held source at a fixed 0.45 V does it too, but it leaves the ones weak at 1.62 V, where the follower's source sits near 0.38 V, and it has no driver. The follower from a ladder tap puts the source a threshold below a fixed share of the supply, so it falls where the nfets are slow and at low supply, where the ones are weakest, and rises where they are fast and at high supply, where the zeros are strongest. Its static window of 0.271 of the supply is 440 mV at 1.62 V, against 50 mV needed on each side and one code step of 24 mV. Tap 17 gives a slightly wider window and more separation, but holds a zero 19 mV lower at sf, 1.62 V, 0 C. A MIM capacitor on the storage node holds a one better through the hold but lowers the boost that the write wordline gives it, and it would need metal3 over every cell, so it was not taken.

The new RBL separates a one from a zero at 539 to 593 mV/ns on 16 cells and 206 to 230 mV/ns on 64 cells at ss_cold and fs_hot, 1.62 V, against the 78 mV/ns that the 64-row array needs (design review R1) and 27 to 31 mV/ns for today's cell. A held one falls from 2.35 to 2.15 V over 20 us at ff_hot, because the write wordline's rise boosts it above the supply and the boost leaks back through the write pfet, and a zero rises by 14 mV.

## Read source

The follower is `cells/saurel_readsource.spice`. Its loop gain, with the loop broken at the sink's gate (`python3 benches/study/readsource_loop.py`, run on commit 1bf3cb2):

| Corner | VDD | T | vrs (V) | Loop gain at dc (dB) | Crossover (MHz) | Phase margin (deg) |
|---|---|---|---|---|---|---|
| tt | 1.8 | 27 | 0.488 | 45.9 | 264 | 89 |
| ss_cold | 1.62 | 0 | 0.383 | 50.7 | 166 | 70 |
| ss_cold | 1.62 | 70 | 0.406 | 48.2 | 130 | 77 |
| ff_hot | 1.98 | 70 | 0.558 | 28.8 | 17 | 104 |
| ff_hot | 1.98 | 0 | 0.568 | 35.1 | 50 | 120 |
| sf_hot | 1.98 | 70 | 0.558 | 27.7 | 11 | 102 |
| sf_hot | 1.62 | 0 | 0.438 | 49.5 | 143 | 80 |
| fs_hot | 1.62 | 70 | 0.375 | 46.1 | 184 | 75 |
| fs_hot | 1.98 | 0 | 0.523 | 46.1 | 546 | 69 |

The macro's own row is the closed-loop peaking of `benches/readsource.sp` (`readsource_peaking`, at most 1 dB), and the first cut's ringing is in the note "Read source ringing at the slow corner".

## Timing

With a zero nearly off, the strobe no longer has to wait for the falling clock edge. The timing block closes the read wordline's window 7 delay stages after the rising edge and fires SAE 4 stages later, so RBL is frozen when the latch decides (note "Latch deciding while the wordline was still high"). The delay stages slow with the cells at low supply and at the slow corner, and RWL is high for 0.84 ns at fs, 1.98 V, 0 C and 1.56 ns at ss, 1.62 V, 70 C. With two stages between the window's close and SAE, the extracted macro's wordline still stood at half swing when SAE rose at ss, 1.98 V, 0 C.

## Bitline load of 64 cells

The drawn column puts a cell on RBL every 1.655 um, where the old column had one every 3.575 um and a 9.5 fF MIM capacitor on the line. On the extraction of 6b3b448, RBL carries 11.6 fF of wiring and 16.3 fF of devices at tt (27.9 fF), and WBL 5.8 fF of wiring. Scaling the array's share by its length, with the read devices' drains and the write devices' drains, 64 cells would put about 60 fF on RBL and 30 fF on WBL, about 1.3 and 1.4 times the old 16-cell lines' 47.4 fF (the model's effective capacitance at tt) and about 21 fF (11.9 fF of wiring with the write drains and driver). These are estimates from the drawn 16-cell column; the 64-row array's own extraction will give the figures (design review R3).
