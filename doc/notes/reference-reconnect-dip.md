# VREF dip when the reference lines reconnect

Each strobe pulls the sixteen REFL lines down through the gate capacitance of the latch input pairs, by about 260 mV at code 31 at ss_cold, as the pairs turn fully on. The charge comes back only when the reset devices (0.42/0.5) have lifted the latch's drains and its tail again. With the window opening sixteen stages after the falling edge, PREB fell 0.65 ns after SAE at ss_cold, when a line was still up to 250 mV below VREF, and the sixteen lines drew their charge from the ladder's 2 pF decoupling capacitor.

The trip bench prints the largest VREF excursion after the strobe (`vref_kick_steps`) and VREF against its tap when the lines are released for the next read (`vref_release_steps`), both in code steps. The project's rows `vref_reconnect` and `vref_release` hold them under one tenth of a step, the architecture's budget for the reconnect step.

Attempt 1, window sixteen stages after the falling edge: the dip was 0.84 to 1.17 steps over the corners (a trip run a corner of `signoff sim signoff/saurel.toml trip`, with the earlier timing), 0.76 steps at ss_cold after the window race fix. VREF was within 0.05 step of its tap at the release, so no read was wrong.

Attempt 2, window 22 stages after the falling edge, so that the latch reset has given the charge back first (about 1.5 ns after SAE at ss_cold): 0.146 steps at ss_cold and 0.223 steps at ff_hot (`signoff sim signoff/saurel.toml trip --corner ss_cold` and `--corner ff_hot`), release 0.058 and 0.035 steps. A probe of the ff_hot trip deck at code 31, which saved the latch's inner nodes, shows what is left: REFL is back at VREF when PREB falls, and the dip of about 9 mV comes from the channel charge that the sampling gate and the 1/0.15 dummy pfet on REFL draw as they turn on. VREF then recovers with the ladder's time constant of some 40 ns.

The row is still missed. What remains is switch charge, so the next step is a smaller turn-on charge on REFL (the dummy's size is set by the common-mode release kick of S1) or more decoupling, which the 500 ns settling of a code change limits to about 3 pF.
