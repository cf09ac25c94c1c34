# Sense amplifier offset too large

With a strong tail and minimum-length cross-coupled nfets the latch's offset sigma was 13.1 mV at typical, far above the 10 mV that a 30 mV 3-sigma limit allows.

The tail was cut to 1.68/0.15 so the input pair works at low overdrive, the cross-coupled nfets became 3/0.25, and each input has four 1/0.5 units. The offset bench then gave a sigma of 6.21 mV (3-sigma 19.31 mV) over 30 samples at typical.

The offset bench also failed once on a resolved difference of -3 nV, because it compared the output against the mid-rail. It now reads the outputs at 10% and 90% of the supply.
