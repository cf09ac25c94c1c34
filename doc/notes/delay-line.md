# Strobe delay line too slow

The first delay line in `saurel_timing` used inverters with 1 um channels. At typical the strobe came 3 ns after the falling clock edge, the precharge and write window opened late, and PREB and WWLB showed double pulses where the window logic raced the late taps.

The stages now have 0.5 um channels (about 140 ps a stage at typical and 220 ps at ss_cold). SAE rises about 0.8 ns after RWL has fallen at typical and 1.3 ns at ss_cold, and the window opens once SAE has fallen.
