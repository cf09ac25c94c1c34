# Read access over 6 ns on the extracted column

With the column drawn and its latch redrawn compact, the access bench at ss_cold gave 6.172 ns at 0 C and 6.185 ns at 70 C against the specification's 6 ns. SAE rose 0.81 ns after RWL fell (at half the supply) and Q followed 1.36 ns after that. The bench then loaded SAE with 259 fF for the other 15 columns, taken from the first extraction's 10.4 fF of SAE line a column, and the single saurel_inv4 behind a minimum inverter drove it with a slow edge. The latch tail turned on late and slowly, and the one's 157 mV of overdrive at 0 C resolved late.

SAE is now driven by two saurel_inv4 in parallel behind a saurel_inv4 predriver. With the same 259 fF the bench gives 5.686 ns at 0 C and 5.752 ns at 70 C, with SAE 0.47 and 0.38 ns after RWL's fall and Q 1.22 and 1.25 ns after SAE (`signoff sim signoff/saurel.toml access --corner ss_cold`). The redrawn latch carries 3.6 fF of SAE line a column, so the bench's load for the other columns is now 158 fF, and the README gives the access of the whole run with it. The faster chain brings SAE closer to RWL's fall, which the level runs' `level_zero_drift` row watches.
