# Latch deciding while the wordline was still high

The first version of the raised read source fired SAE 11 delay stages after the rising clock edge and let RWL fall only after the falling edge, so a held one went on discharging RBL while the latch decided. The trim rule takes RBL as SAE passes a tenth of the supply, but the latch resolves some 100 ps later, and at tt a fresh one had fallen another 100 mV by then. The trip bench found the one's flip four codes below the code that the rule gave (row `trip_error`, limit one code, `signoff sim signoff/saurel.toml trip --corner tt --schematic`). The zero's drift before the strobe, which the level runs print, was 17 mV over 0.5 ns at ss_cold.

## Fix

The timing block now gives the row decoder a read window, `rwinb`, that closes 9 stages after the rising edge, two stages before SAE rises, as a nand2 of the clock and stage 9 in place of the clock inverter, so the wordline rises as early as before. RBL is then frozen when the strobe comes, and the rule's sample is what the latch sees. On the extracted column the trip bench at tt gives one code, the zero drifts 2.6 mV from RWL's fall to SAE at ss_cold, and a one stops discharging at the strobe, which also saves read power.
