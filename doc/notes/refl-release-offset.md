# REFL released above its tap

The precharge block carried a 1/0.15 dummy pfet on REFL, the twin of the RBL precharge pfet, so that the kick of releasing both lines would be common mode. The trim rule, however, sets the code from RBL against the ladder taps, and RBL's level before the strobe already contains its own release kick. REFL must therefore sit at its tap, and the dummy lifted it instead.

The trip bench showed it. With the dummy, REFL was 25 to 38 mV above its tap at the strobe when a zero flipped, and the zero flipped one code below the rule's prediction at four corners and two codes below it at fs_hot (`trip_refl_zero_mv` and `trip_error_codes` of the whole signoff run, figure `trip_error` failing at fs_hot). The same offset ate into the margin of every held zero, and it made up most of the VREF dip when the lines reconnected.

The dummy is gone, and RBL keeps the dummy sampling gate, so it still takes the kick that REFL takes from its own gate. REFL is now within 2.5 mV of its tap at the zero's flip, the rule predicts both flips exactly at fs_hot and ff_hot, and the reconnect dip is under a tenth of a step there (`signoff sim signoff/saurel.toml trip --corner fs_hot` and `--corner ff_hot`).
