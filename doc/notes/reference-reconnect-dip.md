# VREF dip when the reference lines reconnect

Each strobe pulls the sixteen REFL lines down through the gate capacitance of the latch input pairs, by 150 mV at code 0 and 320 mV at code 31 at typical. The reset devices (0.42/0.5) have not restored the input pairs when PREB falls 0.4 ns after SAE, so each line is still 90 to 250 mV below VREF when it is reconnected, and the sixteen lines draw their charge from the ladder's decoupling capacitor.

Over the probes of the trip bench VREF dips by up to 26 mV at tt, 34 mV at ff_hot and 20 mV at ss_cold, which is 0.84 to 1.17 code steps against a budget of one tenth of a step. The dip grows with the code: at typical it is 24 mV at code 31, 10 mV at code 18 and 1.5 mV at code 0. The charge returns as the latches finish their reset, and VREF is within 1.1 mV (0.05 step) of its tap when the lines are released for the next read, so no read of the trip bench is affected. The figures are `vref_kick_steps` and `vref_release_steps` of `signoff sim signoff/saurel.toml trip --corner CORNER`. The ladder bench does not show the dip, because its reference lines carry no latch.

The budget is not met. Either it is taken at the release of the lines, where it holds, or the reconnection must wait until the reset has restored REFL, by a later PREB fall or stronger reset devices.
