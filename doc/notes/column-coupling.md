# RBL-to-REFL coupling of the drawn column

In the 13.5 um column REFL ran through the array beside RBL, with a held-off copy of the read device in every cell, and the first extraction gave 0.70 fF between the two lines against the 0.2 fF that the reference line's coupling row then allowed. In every cell the drain contacts of the read device (RBL) and of its copy (REFL) faced each other across 0.8 um with only a metal2 VSS track above them. A VSS strip in li and metal1 between the two drains in every cell and in the precharge rows, and VSS and REFL moved 0.2 and 0.4 um away from RBL, brought the coupling to 0.15 fF.

REFL no longer runs through the array. It is lumped beside the latch with its capacitor over the first cells, and the two lines run side by side only through the precharge rows and the input pair, where a VSS track and, in the precharge rows, an li strip lie between them. The coupling in the input pair is treated in note "RBL-to-REFL coupling in the input pair", and the present figures are given in `doc/column_layout.rst`.
