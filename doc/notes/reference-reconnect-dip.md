# VREF dip when the reference lines reconnect

Each strobe pulls the sixteen REFL lines down through the gate capacitance of the latch input pairs, by about 260 mV at code 31 at ss_cold, as the pairs turn fully on. The charge comes back only when the reset devices (0.42/0.5) have lifted the latch's drains and its tail again. With the window opening sixteen stages after the falling edge, PREB fell 0.65 ns after SAE at ss_cold, when a line was still up to 250 mV below VREF, and the sixteen lines drew their charge from the ladder's 2 pF decoupling capacitor.

The trip bench prints the largest VREF excursion after the strobe (`vref_kick_steps`) and VREF against its tap when the lines are released for the next read (`vref_release_steps`), both in code steps. The project's rows `vref_reconnect` and `vref_release` hold them under one tenth of a step, the architecture's budget for the reconnect step.

Attempt 1, window sixteen stages after the falling edge: the dip was 0.84 to 1.17 steps over the corners (a trip run a corner of `signoff sim signoff/saurel.toml trip`, with the earlier timing), 0.76 steps at ss_cold after the window race fix. VREF was within 0.05 step of its tap at the release, so no read was wrong.

Attempt 2, window 22 stages after the falling edge, so that the reset has lifted the drains first (about 1.5 ns after SAE at ss_cold): 0.146 steps at ss_cold and 0.223 steps at ff_hot (`signoff sim signoff/saurel.toml trip --corner ss_cold` and `--corner ff_hot`), release 0.058 and 0.035 steps. A copy of the ff_hot trip deck that saved the latches' inner nodes showed why the rest stayed. After the reset the tail floats at about 1.2 V, so the input pairs are still on and hold part of the channel charge that the strobe drew, and REFL reconnects some 60 mV below its level before the strobe. Shrinking the precharge pfet and its dummy on REFL to 0.42/0.15 in the same copy left the dip at 0.223 steps, so the switches are not its main source.

Attempt 3, a 0.42/0.5 pfet resets the latch tail with the drains, so the input pairs turn fully off and return their charge before the lines reconnect. The SA offset is unchanged (3-sigma 19.50 mV, `signoff sim signoff/saurel.toml offset --corner tt`), and the dip is 0.069 steps at ss_cold, 0.098 at tt (`trip --corner ss_cold` and `--corner tt`) and 0.139 at ff_hot (the copy of the ff_hot deck above with the tail pfet added). Doubling the decoupling to 4 pF as well brought ff_hot to 0.074 steps in the same copy, but VREF then took 699 ns to settle to a quarter step at ss_cold (`signoff sim signoff/saurel.toml ladder --corner ss_cold`), beyond the 500 ns that the trim procedure waits, so the capacitor stays at 2 pF. The project's row `ladder_settle` now holds that wait.

Attempt 4 removed the REFL dummy of the precharge pfet (see `refl-release-offset.md`). REFL then no longer sits 25 to 38 mV above its tap when it reconnects, and the dip is 0.081 steps at fs_hot and 0.087 at ff_hot (`signoff sim signoff/saurel.toml trip --corner fs_hot` and `--corner ff_hot`), which meets the row. In the whole signoff run the dip is 0.057 to 0.087 steps over the five corners.
