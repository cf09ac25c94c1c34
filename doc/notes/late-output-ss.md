# Output latched late at ss_cold after trim

On the extracted column the pattern at ss_cold, read at the trimmed code 14, counted 248 wrong bits in the checkerboard reads and 56 in the row words (`pattern_trim` of the whole run pinned to two cores). All 304 were ones, and every one of them was right 5 ns after the falling edge, so the latch read them correctly but late. In the access bench at ss_cold, 0 C and code 14 (one 1.043 V, REFL 1.139 V), RWL falls 1.21 ns after the falling clock edge, SAE crosses half the supply at 1.85 ns, df at 2.26 ns, outf at 2.62 ns, set at 2.86 ns and Q at 3.15 ns, after the pattern's check 3 ns after the edge. At code 16 Q comes 0.16 ns sooner. The drawn latch's inner nets and the wider devices around it slow the decision, and the level runs' one is held 96 mV below REFL at the rule's code, so the trim leaves the latch less overdrive at ss_cold than the fixed code 16 of the access bench. Read access is still within the specification's 6 ns from RWL (5.648 ns), because RWL rises 1.5 ns after the clock.

Attempts, each with the access bench at ss_cold and 0 C and the level run at every corner of the limits file (`signoff sim signoff/crossings/saurel_crossings.toml levels`):

1. The last two delay stages before late1 as plain inverters. SAE came 0.5 ns sooner and the access at code 16 was 5.046 ns, but at tt, ff_hot, sf_hot and fs_hot SAE then crossed 10% of the supply no later than RWL crossed half of it, and the level runs stopped.
2. The last stage alone as a plain inverter. Every level run passed, with a held zero moving at most 3.0 mV between RWL's fall and SAE, and Q at code 14 came 2.99 ns after the edge (access 5.487 ns), too close to the check to rely on, with the wordline-to-strobe gap at the fast corners not measured under mismatch. Not kept.
3. The latch's tail nfet at 3 um in place of 1.68 um, on the extracted netlist edited by hand: Q 0.13 ns sooner. Not drawn.

## Fix

Attempt 3 showed that the decision itself had to speed up, and the waveforms showed where the rest of the time went. After outf fell, q still waited for set to rise and qb to fall, and then rose through two 3 um pfets in series, while SAE took 0.6 ns to rise into the sixteen tails. Three changes were made together, in the schematic and in the drawn column:

- The latch's tail nfet is 3 um wide in place of 1.68 um.
- outf and outr now drive a 1.68 um pfet each that pulls q and qb up straight, so a one reaches q one stage after the decision. The two nor2 gates are kept only as keepers, at the minimum width of 0.42 um. The pull-ups sit beside the inverter pfets on the same gate straps, so both sides carry the same gate load, and they stay off while the losing output dips (by about 0.2 V at ss_cold).
- SAE is driven by three inv4 in place of two, with an inv4 ahead of them in place of an inverter.

With the column extracted on commit 9a46f0d, the access bench at ss_cold, 0 C and code 14 gives 5.297 ns (5.648 ns before), which puts Q 2.80 ns after the falling edge. At code 16 access is 5.168 ns at 0 C and 5.253 ns at 70 C (`signoff sim signoff/saurel.toml access --corner ss_cold --at code=14,16`). The pattern after trim at ss_cold (`signoff sim signoff/saurel.toml pattern_trim --corner ss_cold`) reads all 768 bits right at code 14, with the latest Q edge 2.85 ns after the falling clock edge. The wordline-to-strobe gap shrank where it was long and barely at the fast corner. At ff_hot and code 8 RWL crosses half the supply 0.148 ns (0 C) and 0.168 ns (70 C) before SAE reaches 10% of it, against 0.177 ns at 70 C before. The offset rows on the schematic are 20.2, 18.3 and 20.0 mV at the three common modes (3 sigma of 30 samples at tt, at most 30), and the trip bench's rows stay met at every corner (trip_error at most 1 code, vref_reconnect 0.098 steps at ff_hot, window_lead 1.21 ns at ss_cold), `signoff sim signoff/saurel.toml offset` and `trip` on the same tree.

The sae load of the other fifteen columns in the access and coupling testbenches rose from 158 to 191 fF, because the charge that the extracted column draws on sae rose from 12.4 to 14.6 fF at tt.

## The slow-pfet corner

The conditions bench on commit 9a46f0d then read every held one right at ss, but at sf, 1.62 V and 0 C the first one after the hold still reached 1.241 V at the check, under the 80% of the supply that counts as a one, and Q crossed half the supply 2.92 ns after the falling edge. There REFL sits at code 8 (0.992 V, 0.61 of the supply), the strobe's kick takes it to 0.83 V, and the input pair conducts weakly, so outf falls slowly and the slow pfet that pulls q up barely turns on before qb falls. On the extracted netlist edited by hand at sf, 1.62 V, 0 C and code 8, the access bench gave:

| Change | Access |
|---|---|
| commit 9a46f0d | 5.479 ns |
| keeper nfets 0.42/1 in place of 0.42/0.15 | 5.476 ns |
| the nor2 keepers' series pfets back at 1.68 or 3 um | 5.436 and 5.457 ns with the change below |
| q's pull-up pfet at 3 um | 5.424 ns |
| latch tail at 5 um, with the 3 um pull-up | 5.383 ns |
| cross-coupled nfets at 3/0.15 in place of 3/0.25 | 5.430 ns |

A second 1.68 um pull-up a side was drawn in the output latch's pfet row (LVS and DRC clean), but its gate wiring loaded outf and the access grew to 5.507 ns, so it was taken out. A wider tail does not fit between the cross-coupled nfets without moving them. The cross-coupled nfets were drawn at 3/0.15 (commit 685a25a), which gives 5.434 ns at sf and 5.272 ns at ss_cold and code 14 on the extraction. The offset rows become 22.8, 18.4 and 21.8 mV (3 sigma of 30 samples at tt, at most 30), because the cross-coupled pair now refers more of its mismatch to the input.

