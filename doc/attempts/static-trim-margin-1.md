# static_trim_margin, attempt 1: zeros searched at 1.98 V

The production procedure searched the zeros at 1.98 V and 0 C, where a held zero sits lowest against the ladder, and the ones as before at 1.62 V and 70 C. The conditions testbench ran at sf_hot on the extraction of commit d2f82ad (run `zeros198`, section "Zeros searched at 1.98 V" of the note "One trim code over supply on the drawn column").

| Corner | Code | 1.62 V, 0 C | 1.62 V, 70 C | 1.98 V, 0 C | 1.98 V, 70 C |
|---|---|---|---|---|---|
| sf_hot | 7 | 57.2 mV | 9.8 mV | 12.2 mV | 199.4 mV |

Best margin 9.8 mV against 50 mV. The search can only place the code, and the held one at 1.62 V and 70 C and the held zero at 1.98 V and 0 C lie 0.012 of the supply apart at sf, so no code leaves more than about 10 mV to each. Unmet.
