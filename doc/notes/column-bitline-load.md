# Bit-line wiring of the drawn column

The first extraction of the drawn column gave 22.0 fF of wiring on RBL and 21.6 fF on REFL, beyond the devices and the two MIM capacitors (3 by 3 um, about 20.3 fF each), where the schematic estimated 6 fF each. Every cell pair adds about 1.6 fF, 1.05 fF of it to VSS, because the metal2 line runs between the two VSS tracks that shield it and crosses the metal1 rails. The word lines, the read nodes and the n-well take the rest. The array with its capacitor straps gives 16.9 fF, and the precharge rows and the latch's tracks and risers about 5 fF. The two lines stay within 0.5 fF of each other, so the kick of the latch remains common mode.

The extra load slows a held one most at ss_cold. The access testbench, run on the extracted column, gave RBL of the one 1.23 V at the word line's fall and of the zero 1.39 V, with REFL at 1.19 V for code 16 (0.92 V, 1.23 V and 1.19 V on the schematic), so the one read as a zero at that code. At tt and ff_hot both reads turned q over, with an access time of 5.84 ns and 5.33 ns. The window at ss_cold shrinks from about 306 mV on the schematic to about 161 mV, near the 160 mV that the level rows require.

Both capacitors were then shrunk to the generator's minimum of 2 by 2 um (about 9.5 fF each). They stay equal and over the same cell pairs, and their straps and the VSS shield under the REFL strap's crossing of RBL moved with them. The extracted wiring is now 21.4 fF on RBL and 20.9 fF on REFL, or 30.9 fF and 30.4 fF with the capacitor, against about 26 fF at the design point, which had the schematic's 6 fF of wiring. The coupling between the lines stays at 0.15 fF, and the coupling row of the column's configuration moved REFL by 0.52 mV at tt, 0.39 mV at ss_cold and 1.30 mV at ff_hot (0.020, 0.016 and 0.044 of a code step, against a limit of 0.333). The read levels and the window on the extracted column with the smaller capacitors are measured by the macro's level runs.

With the smaller capacitors the window at ss_cold was still under the 160 mV that the level rows require. The storage and read nfets of every cell were therefore widened from 0.42 um to 0.55 um, the next characterized width of the 8 um storage device, and the sixteen held-off read devices on REFL with them, so that both lines keep the same drain load. The devices grow toward the substrate tap within the old pitch, and the column keeps its size. The extracted wiring is now 21.9 fF on RBL and 21.8 fF on REFL, within 0.13 fF of each other, and the coupling between the lines stays at 0.15 fF. The coupling row moved REFL by 1.15 mV at tt, 0.20 mV at ss_cold and 1.78 mV at ff_hot (0.043, 0.008 and 0.061 of a code step). The macro's level runs at the nominal code 9, on the extracted netlist with only the widths changed, gave a window of 208 mV at ss_cold, 274 mV at fs_hot and 401 mV at sf_hot. The same runs on the extraction of the widened drawing give 200 mV, 262 mV and 417 mV.
