# RBL-to-REFL coupling of the drawn column

The first extraction of the drawn column gave 0.70 fF between RBL and REFL, against the 0.2 fF that the reference line's coupling row allows. The VSS track between the two lines was in metal2 only. Below it, in every cell, the drain contact of the read device (RBL) and that of its held-off copy (REFL) faced each other in li and metal1 across 0.8 um, with nothing between them. The 16 cells gave 0.52 fF of the total, and the precharge rows, drawn the same way, most of the rest.

Fix: every cell and the precharge nfet row have a VSS strip in li and metal1 between the two drains, tied to the substrate tap in li and to the VSS track through a via, and the precharge pfet row has one in metal1. With the strips in the cells alone the coupling was 0.21 fF, and with those of the precharge rows 0.16 fF. The VSS track and REFL were then moved 0.2 and 0.4 um away from RBL, which gave 0.15 fF (`signoff extract signoff/saurel_column.toml saurel_column`), of which about 0.05 fF lies in the latch. The coupling row of `signoff run signoff/saurel_column.toml` then moved REFL by 0.06 mV at tt and 0.65 mV at ff_hot (0.002 and 0.022 of a code step). With the 2 by 2 um capacitors, the 0.55 um cell nfets and the redrawn latch the coupling is 0.156 fF, and the row gives at most 0.071 of a code step (`signoff run signoff/saurel_column.toml` on commit 70b63be). With the faster latch and the coupling testbench given the access testbench's loads it gives 0.095 of a step at ff_hot, with the coupling still 0.156 fF (the clean-clone run of 633fcad).
