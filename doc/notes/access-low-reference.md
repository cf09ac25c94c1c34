# Late read at a low reference code

At the slow process, 1.62 V and 0 C with low resistance and capacitance, a held one discharges RBL to 0.914 V. At the nominal code 9 the reference line sits at 1.015 V, so the latch sees 101 mV in the right sense. In the level run at that crossing the first one read after the 5 us hold still came out late. SAE rose from 10% to 90% of the supply between 5.63 and 6.39 ns after the rising clock edge, and Q0 crossed half the supply at 7.11 ns and 80% at 7.18 ns, 3.18 ns after the falling edge. The hold-and-read check samples Q 3 ns after the falling edge, so the run counted 16 ones wrong (figure `nominal_code_errors` of `signoff sim signoff/crossings/saurel_crossings.toml levels --corner ss_cold_low_rc`). From RWL rising to Q this read took 6.07 ns. The runs of this paragraph and the next two are on the design of commit bbc0a2c, with the column as a schematic.

The access bench shows the same dependence on the code. At this crossing and 0 C the access is 5.619 ns at the bench's own code 16, 5.908 ns at code 10, which the trim rule gives from the level run there, and 6.003 ns at code 9, over the specification's 6 ns (`signoff sim signoff/crossings/saurel_crossings.toml access --corner ss_cold_low_rc --at temp=0 --at code=9,10`). At ss_cold the trimmed code 14 gives 5.658 ns against 5.604 ns at code 16 (`signoff sim signoff/crossings/saurel_crossings.toml access --corner ss_cold --at temp=0 --at code=14,17`). From RWL falling to Q the read takes 1.50 ns at code 16 and 1.88 ns at code 9, against 1.2 ns in the architecture's read access budget.

Cause: a lower code leaves the one less overdrive at the latch (269 mV at code 16, 100 mV at code 9) and lowers the input common mode with it (from 1.05 to 0.96 V), where the nfet input pair has little gate drive at the slow process and 0 C. The offset bench's resolution time with 20 mV at this crossing is 0.56 ns at a 1.3 V common mode, 0.64 ns at 1.05 V and 0.77 ns at 0.95 V (`signoff sim signoff/crossings/saurel_crossings.toml offset --corner ss_cold_low_rc --samples 0 --at rescm=0.95,1.05,1.3`). The 0.77 ns SAE edge across 16 latches adds to it. The read_access row holds code 16 only, so it does not see the effect.

## Drawn column

The same commands were run by `make crossings` on commit 70b63be, where every bench that contains the column simulates its extraction. The gain cell's nfets are 0.55 um wide, the MIM capacitors 2 by 2 um, the latch is redrawn, and SAE is driven as the note "Read access over 6 ns on the extracted column" describes. Codes 11 and 12 come from one further run on the same commit (`signoff sim signoff/crossings/saurel_crossings.toml access --corner ss_cold_low_rc --at temp=0 --at code=11,12`).

A held one now stays at 0.998 V at this crossing, so the drawn column's heavier RBL gives the latch far less overdrive at a low code. The level run's trim rule takes code 9 as the lowest one-code and gives code 12, and at the nominal code 9 it counts 16 ones wrong. Its log holds no waveform, so whether they were late or read in the wrong sense is not known.

| Corner, 0 C | Code | Overdrive (mV) | RWL falling to Q (ns) | Access (ns) |
|---|---|---|---|---|
| ss_cold_low_rc | 9 | 19 | 2.85 | 6.557 |
| ss_cold_low_rc | 10 | 43 | 2.46 | 6.171 |
| ss_cold_low_rc | 11 | 67 | 2.29 | 6.002 |
| ss_cold_low_rc | 12 | 91 | 2.17 | 5.876 |
| ss_cold_low_rc | 16 | 188 | 1.83 | 5.538 |
| ss_cold | 14 | 95 | 1.94 | 5.648 |
| ss_cold | 16 | 144 | 1.81 | 5.518 |
| ss_cold | 17 | 168 | 1.76 | 5.465 |

Overdrive is REFL less RBL at the strobe for the one. RWL stays high 3.71 ns at every code, and SAE follows its fall by 0.64 ns, so the whole dependence on the code lies after SAE. The input common mode falls from 1.09 V at code 16 to 1.01 V at code 9. The latch has also slowed at a low common mode, with 0.641 ns at 1.3 V, 0.777 ns at 1.05 V and 0.976 ns at 0.95 V in the offset bench at this crossing. The cause above therefore still holds, and it is stronger on the drawn column.

## Fix

The stronger SAE drive proposed here has been made, as the note "Read access over 6 ns on the extracted column" describes. SAE is driven by two saurel_inv4 behind the minimum inverter, and the read wordline drivers have 1 um nfets, so that RWL falls well before SAE. SAE now follows the fall of RWL by 0.64 ns, where it took 0.81 ns at half swing on commit bbc0a2c. A wider latch tail would still speed the latch at a low common mode, at a cost in offset (see the note "Sense amplifier offset too large").

Read access still misses the specification's 6 ns at codes 9, 10 and 11 at ss_cold_low_rc and 0 C, the last by 0.002 ns. The rule's code there (12) gives 5.876 ns, and the rule's code at ss_cold (14) gives 5.648 ns. Because production trim was not run at the crossings, whether it programs code 12 or higher at ss_cold_low_rc is not known. The read_access row still holds code 16 only. A project row on `access.access_ns` at ss_cold with `at = { temp = [0, 70], code = [14, 16] }` would hold the code that the rule gives at ss_cold, but it has not been added, and `make crossings`, which now runs codes 9 and 12 at ss_cold_low_rc, exits with an error while the access at code 9 is over 6 ns.

## Latch made faster

The latch's tail is now 3 um, its cross-coupled nfets 3/0.15, q and qb are pulled up straight from outf and outr, and SAE is driven by three inv4 (note "Output latched late at ss_cold after trim"). On commit 685a25a, with `make crossings` and one further run for codes 10 to 12 and one for code 9:

| Corner, 0 C | Code | Access (ns) |
|---|---|---|
| ss_cold_low_rc | 9 | 6.200 |
| ss_cold_low_rc | 10 | 5.800 |
| ss_cold_low_rc | 11 | 5.631 |
| ss_cold_low_rc | 12 | 5.502 |
| ss_cold_low_rc | 16 | 5.171 |
| ss_cold | 14 | 5.272 |
| ss_cold | 16 | 5.142 |
| ss_cold | 17 | 5.091 |

Every code from the rule's code 12 down to code 10 now reads within the specification's 6 ns at ss_cold_low_rc. Code 9 is the rule's lowest one-code at that crossing, where the level run still counts 16 held ones wrong, so no trimmed part reads at it, and its 6.200 ns is kept as a figure only. `make crossings` now holds read_access at codes 10 to 12 at ss_cold_low_rc and at codes 14 and 17 at ss_cold, and no longer runs code 9.

