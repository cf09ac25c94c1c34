# static_trim_margin, attempt 3: longer storage device

The 16 storage nfets were made two 0.55/8 units in series (0.55/16), alone and with both bitline capacitors removed as well, so that a zero's current falls while the lighter lines keep a one's swing. The conditions testbench ran at sf_hot on the extraction of commit d2f82ad with these devices edited by hand (runs `storage2` and `storage2_nocap`, section "Longer storage device" of the note "One trim code over supply on the drawn column").

In both runs the production trim found no code: the held one at 1.62 V and 70 C and the held zero at 1.62 V and 0 C came within 3 mV of each other (1.135 and 1.137 V, and 1.016 and 1.018 V without the capacitors), so the codes cross. Unmet.

A fourth change, a write pfet of the kit's low-threshold kind (sky130_fd_pr__pfet_01v8_lvt, 0.42/2), meets the row with 87.0 mV at worst, but the specification names a pfet_01v8 write device, so it was not made.
