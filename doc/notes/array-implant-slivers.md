# Implant slivers at the edge of the cells' n-well

The first drawing of the array put a well tap and a substrate tap side by side in every tap strip, the n-tap over the write pfets' n-well and the p-tap beside it over the read devices. Within a cell the pfet is left of the well's edge and the nfets right of it, so the implants formed a checkerboard at every strip. Magic grows and bridges the implants when it writes the GDS, and the kit's KLayout deck found 80 nsdm.2 and 52 psdm.2 errors (implant narrower than 0.38 um) around x = 2.0 to 2.2 um. With the n-taps taken out, the p-taps starting 0.13 um past the well still left psdm slivers at the first and last strip, where the p-tap's implant bridged to that of the write pfets and the precharge pfets.

## Fix

The strips on the even cell boundaries are substrate taps only, starting 0.45 um past the well's edge. The cells' n-well runs the whole array as one band and is tapped by a full-width n-tap above the array and by an n-tap in the precharge well below it. Magic's latch-up rule LU.3 (p-diffusion within 15 um of an n-tap) holds for the middle cells, whose write pfets are about 14 um from both taps. `signoff run signoff/saurel_column.toml --only drc` then passed.
