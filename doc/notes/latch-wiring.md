# Wiring of the latch's inner nets

The first drawing of the 13.5 um column placed the latch in seven rows, with every net in metal3 tracks across the channels to a riser at the column's left edge. The risers of outr, outf, dr, df and tail spanned most of the latch's height, outr and outf crossed the output latch's nfet row, and the end dummies of the cross-coupled devices had their gates tied to the node beside them. The extraction gave 13 to 19 fF on outr, outf, dr, df and tail.

The latch was then drawn mirror-symmetric about the axis of its input pair, with the reset pfets under the pair, then the cross-coupled nfets with the tail, then the cross-coupled pfets. The nfets are upside down, so that each cross-coupled gate reaches the pfet gate below it on one short metal1 strap and each drain runs in metal1 from the nfet to the pfet, and the two sides cross once each in metal2. The dummies of the cross-coupled devices are held off, with both diffusions on the node beside them, and `cells/saurel_sa.spice` has the same dummies. With these changes outr, outf, dr, df and tail came to 4.6 to 6.5 fF in the 13.5 um column.

The narrow column keeps this order and these straps. dr, df and tail come down from the pair in metal2, and the output stage lies below the cross-coupled pfets. Its balance is treated in note "Balance of the latch's inner nets in the narrow column", and the present wiring is given in `doc/column_layout.rst`.
