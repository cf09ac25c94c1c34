# Supply current ringing in the power bench

With ngspice's default trapezoidal integration, the supply current of the power bench changed sign at every time point through each write window, by about 250 uA either way around a mean of a few tens of microamperes, and hardly decayed. The node voltages did not show it. The two-cycle power read 0.363 mW against 0.360 mW with Gear integration, and the sense-amplifier share, taken from device currents that rang as well, 0.162 against 0.150 mW (`signoff sim signoff/saurel.toml power --corner tt`, window 68 to 108 ns).

The bench now sets `.options method=gear`, which removes the ringing for about 8% more CPU time.
