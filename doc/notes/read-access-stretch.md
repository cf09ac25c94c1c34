# Stretch access of 4 ns out of reach

Read access is measured from the rise of RWL to Q at half the supply, with the strobe timed from the bench clock. RWL rises about 1.5 ns after the rising clock edge and falls about 1.2 ns after the falling one, so with the 4.0 ns high time of the access testbench it stays high for 3.71 ns at ss_cold and 0 C and 3.79 ns at 70 C (rwl_high_ns). SAE must wait for RWL to fall, so access is at least the wordline's high time plus the time from its fall to Q. In the clean-clone run of commit 633fcad that time is 1.43 ns at code 16 and 0 C, so the best access is 5.142 ns at 0 C and 5.223 ns at 70 C. The stretch row of 4 ns would need Q within 0.3 ns of the wordline's fall, which leaves no time for the strobe to follow the wordline and the latch to resolve at ss_cold, or a clock high time shorter than the 3.75 ns that the port allows.

## Attempts

Each figure is the access bench on the extracted column at ss_cold (`signoff sim signoff/saurel.toml access --corner ss_cold`), and the first three are described in the note "Output latched late at ss_cold after trim".

| Attempt | Access | Kept |
|---|---|---|
| The last two delay stages before late1 as plain inverters | 5.046 ns at code 16, 0 C | no, SAE rose before RWL fell at four corners |
| The last delay stage as a plain inverter | 5.487 ns at code 14, 0 C | no, the wordline-to-strobe gap was not shown under mismatch |
| The latch's tail at 3 um, on the extracted netlist edited by hand | 0.13 ns sooner | drawn in the next attempt |
| Tail at 3 um, q and qb pulled up straight from the latch, SAE by three inv4 (commit 9a46f0d) | 5.168 ns at 0 C, 5.253 ns at 70 C, code 16 | yes |
| Cross-coupled nfets at 3/0.15 (commit 685a25a, clean-clone run of 633fcad) | 5.142 ns at 0 C, 5.223 ns at 70 C, code 16 | yes |

The row stays on `signoff/pending` as a stretch row, printed and gating nothing, with its best figure of 5.223 ns.

## Met with the raised read source

With a zero nearly off on the raised read source, the strobe no longer waits for the falling clock edge. The timing block closes the read wordline's window 7 delay stages after the rising edge and fires SAE 4 stages later (`doc/notes/read-path-study.md`), so access at ss_cold on the extraction of the generated column is 3.611 ns at 0 C and 3.600 ns at 70 C (`signoff sim signoff/saurel.toml access --corner ss_cold` on commit 254122d), and the stretch row is met. Because the strobe is timed by delay stages from the rising clock edge, access no longer depends on the clock's high time.
