# static_trim_margin, attempt 2: wider read device

The 16 read nfets and REFL's 16 held-off devices were made 1 um wide in place of 0.55 um (the kit's 1/0.15 bin), so that a one's current rises while a zero's, set by the long storage device, barely moves. The conditions testbench ran at sf_hot on the extraction of commit d2f82ad with these devices edited by hand (run `read1`, section "Wider read device" of the note "One trim code over supply on the drawn column").

| Corner | Code | 1.62 V, 0 C | 1.62 V, 70 C | 1.98 V, 0 C | 1.98 V, 70 C |
|---|---|---|---|---|---|
| sf_hot | 10 | 32.0 mV | 36.9 mV | -14.7 mV | 157.1 mV |

Worst margin -14.7 mV against 50 mV. The separation of the worst one and the worst zero grew from 0.0119 to 0.0153 of the supply only, because the storage device sets a one's current as much as a zero's and the wider drains load both lines. Unmet.
