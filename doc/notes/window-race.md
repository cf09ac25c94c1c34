# Precharge window racing the falling clock edge at ss_cold

The precharge and write window in `saurel_timing` is the NOR of ck and late3, and late3 is ck delayed by sixteen stages. At ss_cold the sixteen stages take 4.2 ns, which is longer than the 4.0 ns high time, so late3 is still low when ck falls. The window gate then pulses at the falling edge, while RWL is still high and before SAE rises.

With the clock high for 4.0 ns, late3 rises 0.26 ns after ck falls (figure `late3_lead_ns` of `signoff sim signoff/saurel.toml trip --corner ss_cold`). The window node reaches 0.75 V, just short of switching the PREB buffer, and PREB dips by less than 20 mV, so the reads are still right. With the clock high for 3.75 ns, which the CLK port allows, the same probe of the trip bench (a one at code 31) gives a full pulse. PREB falls to 0 V at 29.75 ns while RWL stays high until 30.04 ns, and the precharge pfet lifts the RBL of the one from 1.07 V to 1.55 V before the strobe, level with the code-31 tap (1.548 V), so no trim code reads it with margin. fs_hot keeps 0.63 ns at 4.0 ns and the other corners more than 1.2 ns.

The hazard is not fixed. The window must not open before late3 has risen, for example by gating it with late1 as well, which is still high at the falling edge, or by taking the window from an earlier tap.
