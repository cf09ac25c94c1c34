# Drawing the output latch's pull-ups

The pull-ups of q and qb are pfets whose gates are the latch outputs outf and outr, and they were first drawn as a two-finger 1.68 um device on each side, to double their strength. The kit's generator put the second finger's gate contact below the diffusion, on the VDD tap rail of the row, so the poly over the n-tap was extracted as a varactor and DRC failed on the contact rules. A second single-finger unit was then drawn in the output latch's pfet row, with its inner diffusion stub placed over the long set riser in metal2, which shorted set and reset to VDD. LVS caught it, and the unit was moved inside the riser, with its gate reached in metal2 from the inverter's gate strap and then under the riser in metal1. That version was DRC and LVS clean, but its gate wiring loaded outf, and at sf, 1.62 V and 0 C the access grew from 5.479 to 5.507 ns, so it was taken out (note "Output latched late at ss_cold after trim").

When the cross-coupled nfets went from 3/0.25 to 3/0.15, their outer diffusion moved 0.09 um inwards and left its metal1 0.085 um short of the via that takes outf and outr up to the reset pfets, a metal1 spacing error. A metal1 bar now joins the two at that row.

Fix in `layout/saurel_column.tcl`: one single-finger pull-up a side beside the inverter pfet, on its gate strap, and the bar above; `signoff run signoff/saurel_column.toml` ends SIGNOFF PASS on commit 685a25a.
