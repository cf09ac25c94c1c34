# Precharge window racing the falling clock edge at ss_cold

The precharge and write window in `saurel_timing` was the NOR of ck and late3, and late3 was ck delayed by sixteen stages. At ss_cold the sixteen stages take 4.2 ns, which is longer than the 4.0 ns high time, so late3 was still low when ck fell. The window gate then pulsed at the falling edge, while RWL was still high and before SAE rose.

With the clock high for 4.0 ns, late3 rose 0.26 ns after ck fell (figure `late3_lead_ns` of `signoff sim signoff/saurel.toml trip --corner ss_cold`, as the bench then measured it). The window node reached 0.75 V, just short of switching the PREB buffer, and PREB dipped by less than 20 mV, so the reads were still right. With the clock high for 3.75 ns, which the CLK port allows, the same probe of the trip bench (a one at code 31) gave a full pulse: PREB fell to 0 V while RWL stayed high for another 0.3 ns, and the precharge pfet lifted the RBL of the one from 1.07 V to 1.55 V before the strobe, level with the code-31 tap, so no code could read it with margin.

Fix: the window is now the NOR of ck, late2 (twelve stages) and late3. late2 is still high when ck falls and falls twelve stages later, so the window cannot open before late3 has risen as long as late3 leads late2's fall. The trip bench now prints `late3_lead_ns` as late2's fall less late3's rise with a 4.0 ns high time, and the project's row `window_lead` holds it above 0.45 ns (0.25 ns for the shortest high time, and a guard). With late3 at 22 stages (see `reference-reconnect-dip.md`) the lead is 1.21 ns at ss_cold and 2.68 ns at ff_hot (`signoff sim signoff/saurel.toml trip --corner ss_cold` and `--corner ff_hot`).

A probe of the access bench at ss_cold and 0 C with the clock high for 3.75 ns, run with late1 in place of late2 as the third input, kept the window node below 6 mV through the read and the strobe; it was a copy of the deck with the shorter pulse, not a signoff bench, and was not repeated with late2.
