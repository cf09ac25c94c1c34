# RBL-to-REFL coupling in the input pair

The first drawing of the narrow latch put each row of the input pair on one diffusion, ABBA over BAAB, with the B gates contacted in the channel between the rows on REFL's track and the A gates contacted in the outer channels, where the sources and drains came out. `signoff extract signoff/saurel_column.toml saurel_column` gave 0.54 fF between RBL and REFL, against 0.156 fF in the wide column. Extractions of windows of the layout put 0.24 fF in the middle channel, where the B gates' contacts and REFL's track faced the ends of the A gates 0.21 um away, 0.08 fF in the upper channel, where REFL's metal2 crossed RBL's track and the B gates' ends lay under that track, and 0.02 fF in the lower channel. In the rows every A gate also had a B gate beside it on the shared diffusion.

A taller middle channel with a vss track on each side of REFL's track brought the coupling to 0.21 fF. RBL's track then moved to the far side of each outer channel, and its gate contacts reached it in li stubs beside the stubs of dr, so that RBL took 0.58 fF from dr while REFL took 0.21 fF from df.

A third drawing contacted all gates of row 1 above it and all of row 2 below it, with the sources and drains in the middle channel, so that RBL and REFL see mirrored wiring. The A and B gates then ran side by side 0.29 um apart from the rows out to their contacts, 0.08 fF in each outer channel, and the lines took 0.35 fF from each other. The coupling row of `signoff sim signoff/saurel_column.toml coupling` moved REFL by 0.305 of a code step at ss_cold, against 0.333.

## Fix

The third drawing's contacts and channels stay, and each row is three diffusions: dummy and outer unit, the two inner units, outer unit and dummy. An A gate and a B gate are now 0.85 um apart, with two contact columns and a diffusion gap between them. The two inner gates of each row were first joined on a poly bar with one contact, and are now joined in li between their own contacts. RBL and REFL run down through the pair as metal2 lines 0.2 um wide, with the vss shield between them and a vss track on their other sides. Where REFL crosses RBL's track above the pair, RBL drops to li under a vss patch. The tail's strap, which first ran under REFL's lower track (REFL took 0.69 fF from the tail, RBL 0.17 fF), moved below the vdd rail.

The extraction then gave 0.197 fF between RBL and REFL. RBL took 0.17, 0.22 and 0.11 fF from tail, dr and df, and REFL 0.24, 0.16 and 0.27 fF. The coupling row gave 0.157, 0.187 and 0.106 of a code step at tt, ss_cold and ff_hot (`signoff run signoff/saurel_column.toml` on commit d20fd51). A row of three diffusions is 6.15 um long, within the column's 6.5 um. With generated transistors the coupling is 0.223 fF, and the present figures are given in `doc/column_layout.rst`.
