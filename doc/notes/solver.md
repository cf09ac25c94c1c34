# Whole-macro transients ten times too slow

The first whole-macro deck ran six clock cycles in 759 s of CPU. Nearly all of it went into factoring the matrix with ngspice's default Sparse solver, because the macro couples about 1800 devices through shared wordlines and control lines.

Every whole-macro deck now carries `.options klu`. The same six cycles take 75 s.

## Bypass

A pinned two-core CI run took 105.6 minutes against a bar of 100, with 12,052 CPU s of ngspice, and 95% of it went into whole-macro transients. A level run at tt spends 72% of its time loading the devices (15,695 equations, 5.2 Newton iterations an accepted point, `rusage all`). Tighter or looser Newton limits (`itl4=30`, `abstol=1e-10`) left the iteration count as it was, and gear integration took 40% more points, so the remaining lever was ngspice's bypass, which is off by default. With `bypass=1` a device whose terminals moved less than the Newton tolerance since its last evaluation keeps its linearised currents.

Measured on the extracted column of 633fcad. The times come from pairs started together on two cores of the same machine, and the retention and conditions figures are compared with the clean-clone run of 633fcad:

| Run | Without bypass | With bypass |
|---|---|---|
| margin, ff_hot, sample 1 | 203.3 s, margin 256.121 mV | 167.5 s, margin 255.729 mV |
| pattern at tt, first 26 cycles | 249.3 s | 186.8 s, Q edges within 2.3 ps, Q at the check within 0.1 mV |
| pattern_trim at ss_cold, whole pattern | latest Q 2.816 ns after the falling edge | 2.811 ns, 0 errors |
| retention, ff_hot | zero drift 4.858 mV, margin 248.9 mV | 4.190 mV, 245.3 mV |
| conditions, sf, 1.62 V, 0 C | margin 33.2 mV | 30.5 mV |

Bypass moves a held level by up to 3 mV and the zero's drift between RWL's fall and SAE by 14%, probably because a slow drift through a nearly idle device is what it skips. So the level runs, whose rows are held to a few millivolts, keep the full evaluation. Only the pattern runs (rows that count wrong bits, with Q checked 0.18 ns after its latest edge) and the margin samples (read_margin 224.5 mV against 50 mV) use bypass.

Two more cuts were tried on the level run at tt and not kept. Without the 400 ps pace through the cycles the run took 24% less time, but the held one moved by 3.6 mV. Without the fine step during the bitline's development it took 3.4% fewer points, because the truncation error then keeps the step small anyway.

## Level runs on the raised read source

With the read source, a held zero sits 400 mV or more from the reference and the zero's drift between RWL's fall and SAE is about 2.6 mV, so the level runs now bypass quiet devices and drop the 400 ps pace through the cycles, as the pattern runs do. On the extraction of the 6.5 um column at tt, four variants of the level run were started together on four cores of this machine (`build/try/levelvar.py`, not committed):

| Level run at tt | CPU s | Held one (V) | Held zero (V) | Zero's drift (mV) |
|---|---|---|---|---|
| full evaluation, 400 ps pace | 133.5 | 0.9331 | 1.7633 | 2.56 |
| bypass | 111.3 | 0.9316 | 1.7645 | 2.57 |
| no cycle pace | 116.1 | 0.9307 | 1.7637 | 2.90 |
| bypass, no cycle pace | 100.3 | 0.9328 | 1.7646 | 2.13 |
| trtol=10 | 114.6 | 0.9297 | 1.7640 | 3.55 |
| reltol=2e-3 | 102.7 | 0.9096 | 1.7646 | 1.99 |

The two cuts together save a quarter and move the levels by 1.3 mV at most, against a rule margin of 385 mV. A looser reltol moved the held one by 23 mV and was not taken.

## Tolerances of the whole-macro runs

The read wordline now closes seven delay stages after the rising edge, and a held one still falls at 0.5 to 1 V/ns when it does, so where the time steps land on the wordline's edges moves the one's level at the strobe. The level run at tt on the extraction of the generated column, with the settings below (`build/try/levelopt.py` and `build/try/levely.py`, not committed, started in pairs on cores of this machine with other runs beside them, so the seconds compare only roughly):

| Settings, with bypass | Longest step over a read (ps) | tt one (V) | tt zero (V) | CPU s at tt |
|---|---|---|---|---|
| 25 ps pace, the reference | 28 | 1.2414 | 1.7911 | 143.1 |
| 50 ps pace | | 1.2428 | 1.7883 | 107.6 |
| 100 ps pace | 111 to 125 | 1.2633 | 1.7891 | 96.7 |
| 50 ps pace, reltol=2e-3, trtol=10 | 122 to 397 | 1.2499 | 1.7972 | 67.7 |
| 50 ps pace, trtol=10 | 66 to 72 | 1.2526 | 1.7872 | 95.4 |

The looser reltol took a third off the run, but only because the pace, which works through the truncation error of a spare node, then lost its hold on the step: steps over the reads grew to 400 ps, and at ff, 1.62 V, 70 C the wordline's crossing of a tenth of the supply was interpolated past the strobe, so that setting was not kept. trtol=10 alone kept the pace and saved nothing that the machine's own spread shows. The level runs, the margin samples and the pattern runs therefore keep the 100 ps pace with bypass. A held one then reads up to 22 mV higher than the reference, which is the pessimistic side for the trim rule, and a held zero within 3 mV, against the rule's worst margin of 167 mV and read_margin's 116 mV.
