# One trim condition does not hold over supply and temperature

The shipped part has one static code, so the code found in production must read held ones and zeros at every supply, temperature and clock high time that the ports allow. The `conditions` bench trims with the production procedure at each process corner, then holds for 5 us and reads with that code at 1.62 and 1.98 V, 0 and 70 C, ones with a 3.75 ns and zeros with a 4.25 ns clock high time.

A trim at 1.80 V and 27 C with a 4.0 ns high time programmed code 12 at the fs process, and the held one at 1.62 V and 70 C then read with 17.9 mV of margin (`signoff sim signoff/saurel.toml conditions --corner fs_hot`, with that procedure). The ladder's taps are fixed fractions of VDD, and the one sits highest against them at 1.62 V, 70 C and the short high time (66.8% of VDD at fs against 52.5% at the trim condition).

A trim at 1.62 V and 70 C, with the short high time for the ones and the long one for the zeros, moved the code up and lost the zeros instead. The held zero sits lowest at 0 C (77.8% of VDD at ss against 82.2% at 70 C, 63.8% against 72.5% at sf), so the ss process read 32 zeros wrong at 1.98 V and 0 C and the sf process kept 9.2 mV at 1.62 V and 0 C (the whole signoff run of that design, figure `static_trim_margin`).

No single temperature bounds both levels, so production trim now searches the ones at 70 C and the zeros at 0 C, both at 1.62 V, and programs the midpoint. The worst margins over the four conditions are then 52.0 mV at ss, 54.1 mV at sf and 103.1 mV at fs, with no bit wrong (`signoff sim signoff/saurel.toml conditions --corner ss_cold`, `--corner sf_hot` and `--corner fs_hot`). The ss window across conditions is only 115 mV at 1.62 V, so its margin is thin.

## A zero written straight over a fresh one

The production trim's hot run now holds and reads the ones alone, because the rule takes no zero from it. The same cut was tried on the cold run, with the ones written and the zeros written straight after them in cycles of their own, without the ones' hold and reads. At sf, 1.62 V and 0 C the held zero's storage node then sat 5 mV higher (1.2844 against 1.2795 V), its RBL just before SAE read 15 mV lower (1.0103 against 1.0253 V), and the code fell from 8 to 7. A zero written in the cycle that reads a held one, as in every other level run, starts from a one that has drooped for 5 us and is written while the column has just been read. So the cold run keeps the whole sequence, and its ones are read although the rule does not use them. The hot run's one moved by 0.6 mV (0.9584 against 0.9590 V), since its read cycles no longer write zeros (`conditions` at sf_hot on the extracted column of 633fcad, run beside the clean-clone run of that commit).
