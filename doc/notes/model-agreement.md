# Model's held one read low

The first parameter set for the real-number model came from settled block runs: a DC sweep of the cell's read current against the storage node and RBL, RBL's capacitance from a current step into the extracted column, and the wordline's half-swing crossings as the edges of the integration. Integrated over the read, it put the held zero within 7 mV of the transistor column but the held one 35 to 48 mV low, 18% of the 198 mV window at ss_cold, 9% at tt and 7% at ff_hot, against the 10% that model_agreement allows.

Three causes were found, in order of size:

- The rising wordline lifts the storage node through the read device (0.31 V for a one and 0.24 V for a zero at tt, extracted). A DC sweep at a fixed storage node misses it, so the read table is now taken from cells whose storage nodes float, indexed by the storage node before the wordline rises.
- The cell's current has fallen to a third of its level by the wordline's half-swing crossing on the way down, so the half-swing crossings are not the edges of an equivalent square read. `v_precharge`, `rwl_rise` and `rwl_fall` are now fitted to a fresh one and a fresh zero of the column run, from the start and end windows of the read only, so that an error of the table in the middle of the read is not absorbed.
- A settled bitline misses the charge that a falling RBL pulls out of the middle node and, through the storage device's gate, out of the storage node. The static table read up to 13% high late in a read at ff_hot and sf_hot. Each storage-node level now also has a cell that discharges a line of the measured capacitance from the supply, as a read does, and its current is sampled as the line passes each grid level.

Taking each cell's wiring from the extracted column moved the typical one by only 4 mV.

With these, the model bench (`signoff sim signoff/saurel.toml model --corner CORNER`, extracted column, the tree of the commit that added the model) gives:

| Corner | Column one / zero (V) | Model one / zero (V) | rbl_error_pct |
|---|---|---|---|
| tt | 0.8563 / 1.3240 | 0.8624 / 1.3271 | 1.31 |
| ss_cold | 1.0424 / 1.2410 | 1.0481 / 1.2451 | 2.90 |
| ff_hot | 0.7460 / 1.4655 | 0.7509 / 1.4688 | 0.68 |
| sf_hot | 0.8302 / 1.4062 | 0.8352 / 1.4094 | 0.86 |
| fs_hot | 1.0797 / 1.3423 | 1.0858 / 1.3437 | 2.33 |

The model still reads 3 to 6 mV high on both levels at every corner, and the cause has not been found. It sets the worst corner (ss_cold, 5.8 mV on a 198.6 mV window).
