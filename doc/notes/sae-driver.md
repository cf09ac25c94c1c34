# Read access over 6 ns on the extracted column

With the column drawn and its latch redrawn compact, the access bench at ss_cold gave 6.172 ns at 0 C and 6.185 ns at 70 C against the specification's 6 ns. SAE rose 0.81 ns after RWL fell (at half the supply) and Q followed 1.36 ns after that. The bench then loaded SAE with 259 fF for the other 15 columns, taken from the first extraction's 10.4 fF of SAE line a column, and the single saurel_inv4 behind a minimum inverter drove it with a slow edge. The latch tail turned on late and slowly, and the one's 157 mV of overdrive at 0 C resolved late.

A first fix drove SAE by two saurel_inv4 in parallel behind a saurel_inv4 predriver, which gave 5.686 ns and 5.752 ns. In the whole run that followed, the level runs stopped at fs_hot and ss_cold and in 14 of the 20 margin samples at ff_hot, because SAE now crossed 10% of the supply no later than RWL crossed half of it. The drawn column puts 3.1 fF of wordline on each column, so RWL fell about 0.2 ns later than on the schematic, and the faster chain took the rest of the gap.

SAE is now driven by the two saurel_inv4 behind the minimum inverter, and the read wordline drivers are NOR2 gates with 1 um nfets (saurel_rwlnor2), so a wordline falls well before SAE. With the bench's SAE load corrected to 158 fF for the redrawn latch's 3.6 fF a column, access is 5.518 ns at 0 C and 5.611 ns at 70 C, with SAE 0.64 and 0.62 ns after RWL's fall (`signoff sim signoff/saurel.toml access --corner ss_cold`). The level runs of `signoff sim signoff/crossings/saurel_crossings.toml levels` then give windows of 261 mV at fs_hot and 197 mV at ss_cold, and a held zero moves 3.1 mV between RWL's fall and SAE, within the 5 mV of `level_zero_drift`.
