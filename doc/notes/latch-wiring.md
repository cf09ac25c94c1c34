# Wiring of the latch's inner nets

The first drawing of the column placed the latch in seven rows: the input pair, the cross-coupled nfets with the tail, the inverter and output latch nfets, the cross-coupled and inverter pfets, the reset pfets and the output latch pfets. Every net ran in metal3 tracks across the channels to a riser at the left edge of the column, and the risers of outr, outf, dr, df and tail spanned most of the latch's height. Between the cross-coupled nfets and pfets lay the row of output latch nfets, so outr and outf crossed that row and its two channels. The end dummies of the cross-coupled devices had their gates tied to the node beside them, which added each dummy's whole gate capacitance to outr, outf, dr or df on top of the wiring.

## Fix

The latch is drawn mirror-symmetric about the axis of its input pair. The reset pfets sit directly under the pair, then the cross-coupled nfets with the tail and the inverter nfets, then the cross-coupled pfets with the inverter pfets. The nfets are drawn upside down, so that each cross-coupled gate reaches the pfet gate below it on one short metal1 strap, and each drain runs in metal1 from the nfet to the pfet. The two sides cross once each in metal2. dr, df and tail come down from the pair on metal4 risers, and the only left-edge riser that remains is RBL's. Inside the pair, neighbouring diffusions of one net are joined in metal1, and the tracks are ordered so that a VSS track lies on each side of REFL's channel.

The dummies of the cross-coupled devices are held off, the nfets' gates on the VSS rail above them and the pfets' gates on the VDD rail below them, with both diffusions on the node beside them. The schematic `cells/saurel_sa.spice` has the same dummies, so that LVS matches.

## Results

Wiring is the sum of the extracted capacitors on each net in `build/extracted/saurel_column.spice`, written by `signoff extract signoff/saurel_column.toml saurel_column`.

| Net | First drawing (fF) | Now (fF) |
|---|---|---|
| outr | 13.17 | 4.65 |
| outf | 18.97 | 4.62 |
| dr | 14.34 | 6.43 |
| df | 17.90 | 6.53 |
| tail | 16.57 | 6.48 |
| set | 11.05 | 3.45 |
| reset | 8.86 | 3.28 |
| qb | 13.84 | 5.02 |
| q | 12.70 | 5.15 |
| outr to outf | 2.07 | 0.93 |
| dr to df | 0.78 | 0.61 |
| RBL to REFL | 0.15 | 0.16 |

outr and outf are matched within 0.03 fF and dr and df within 0.10 fF. dr, df and tail stay about 0.5 fF above 6 fF, and most of their wiring lies in the input pair and its channels rather than in the latch. The column is 89.35 um high (`make layout`).

The coupling row of `signoff run signoff/saurel_column.toml` moved REFL by 0.047 code steps at tt, 0.010 at ss_cold and 0.066 at ff_hot, against the 0.333 allowed. The planted fault `column_shield_half` is still caught, at 0.83 code steps at ff_hot.

The read access of the macro on the extracted column, from `signoff sim signoff/saurel.toml access --corner ss_cold --out build/latch-access` and `signoff sim signoff/saurel.toml access --corner tt --out build/latch-access-tt`:

| Corner | access_ns | fall_to_q_ns |
|---|---|---|
| ss_cold, 0 C | 6.17 | 2.17 |
| ss_cold, 70 C | 6.18 | 2.06 |
| tt, 70 C | 5.39 | 1.32 |
| tt, 0 C | no value | no value |

read_access is still missed at ss_cold by about 0.18 ns. In these runs the strobe comes 4.8 ns after the read word line (rwl_to_sae_ns), so the access time is set mostly by the timing chain. At tt and 0 C the read of a zero failed, because RBL was at 1.275 V and REFL at 1.319 V when the strobe came. The latch followed its inputs there, so the failure lies in the levels and the reference rather than in the latch.
