# Output latched late at ss_cold after trim

On the extracted column the pattern at ss_cold, read at the trimmed code 14, counted 248 wrong bits in the checkerboard reads and 56 in the row words (`pattern_trim` of the whole run pinned to two cores). All 304 were ones, and every one of them was right 5 ns after the falling edge, so the latch read them correctly but late. In the access bench at ss_cold, 0 C and code 14 (one 1.043 V, REFL 1.139 V), RWL falls 1.21 ns after the falling clock edge, SAE crosses half the supply at 1.85 ns, df at 2.26 ns, outf at 2.62 ns, set at 2.86 ns and Q at 3.15 ns, after the pattern's check 3 ns after the edge. At code 16 Q comes 0.16 ns sooner. The drawn latch's inner nets and the wider devices around it slow the decision, and the level runs' one is held 96 mV below REFL at the rule's code, so the trim leaves the latch less overdrive at ss_cold than the fixed code 16 of the access bench. Read access is still within the specification's 6 ns from RWL (5.648 ns), because RWL rises 1.5 ns after the clock.

Attempts, each with the access bench at ss_cold and 0 C and the level run at every corner of the limits file (`signoff sim signoff/crossings/saurel_crossings.toml levels`):

1. The last two delay stages before late1 as plain inverters. SAE came 0.5 ns sooner and the access at code 16 was 5.046 ns, but at tt, ff_hot, sf_hot and fs_hot SAE then crossed 10% of the supply no later than RWL crossed half of it, and the level runs stopped.
2. The last stage alone as a plain inverter. Every level run passed, with a held zero moving at most 3.0 mV between RWL's fall and SAE, and Q at code 14 came 2.99 ns after the edge (access 5.487 ns), too close to the check to rely on, with the wordline-to-strobe gap at the fast corners not measured under mismatch. Not kept.
3. The latch's tail nfet at 3 um in place of 1.68 um, on the extracted netlist edited by hand: Q 0.13 ns sooner. Not drawn.

The miss stands on `signoff/pending`. A faster decision needs the tail and the latch's output stage resized in the drawn column together with a later check of the wordline-to-strobe gap under mismatch.
