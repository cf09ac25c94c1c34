# Strobe delay line too slow

The first delay line in `saurel_timing` used inverters with 1 um channels. At typical the strobe came 3 ns after the falling clock edge, the precharge and write window opened late, and PREB and WWLB showed double pulses where the window logic raced the late taps.

The stages now have 0.5 um channels. The trip bench's `late3_lead_ns` is the 4.0 ns high time less ten stages, which gives about 180 ps a stage at tt, 280 ps at ss_cold and 130 ps at ff_hot in the whole signoff run. In the same run's access bench at ss_cold, SAE rises 0.76 ns (0 C) and 0.71 ns (70 C) after RWL has fallen, both at half the supply. The window opens nine stages after SAE falls (see `window-race.md` and `reference-reconnect-dip.md`).
