# REFL's capacitor and the metal3 keep-out

REFL's MIM capacitor was first placed over the precharge rows, with its bottom plate tied to the shield in metal2 through a via2 and its top plate brought to REFL in metal4 and down through a via3 and via2 stack 0.47 um below the plate. Magic's rules found the via2 under the capacitor (capm.8 with via2.4) and the stack's metal3 too close to the plates (capm.11, 1.34 um from the top plate), and the kit's deck capm.2b_a (1.2 um from the bottom plate). Any metal3 near the capacitor has to keep these distances, so over the precharge the stack had to move more than 1.5 um below the capacitor, which put it over the input pair's upper channel or its first row, between REFL's and RBL's own wiring and over the tail's contacts.

## Fix

The capacitor sits over cells 0 to 2 of the array, where only metal1 and metal2 are drawn and it takes no area of its own. Its bottom plate (vss) shields the array's metal2 tracks from the top plate and reaches vss through the substrate tap at the array's second tap strip. The top plate comes down in metal4 to a via stack on REFL's metal2 in the precharge rows, 1.4 um from the capacitor. The capacitor was then sized to 2.7 by 2.7 um so that REFL's wiring and capacitor (6.9 and 16.2 fF at tt) matched RBL's wiring and junction load (12.5 and 11.3 fF). When the cells' read nfets moved right with generated transistors, RBL's wiring fell to 11.6 fF, and the capacitor was made 2.65 by 2.65 um, which keeps the two totals within 0.2 fF as given in `doc/column_layout.rst`.
