# Bit-line wiring of the drawn column

The first extraction of the 13.5 um column gave 22.0 fF of wiring on RBL and 21.6 fF on REFL beyond the devices and the two MIM capacitors (3 by 3 um, about 20.3 fF each), where the schematic had estimated 6 fF each. Each cell pair added about 1.6 fF, most of it to the VSS tracks that shielded the line and to the metal1 rails it crossed. The extra load slowed a held one at ss_cold, where the read window on the extracted column shrank from about 306 mV to about 161 mV.

Both capacitors were then shrunk to 2 by 2 um, and the storage and read nfets of every cell were widened from 0.42 um to 0.55 um, the next characterized width of the storage device. The macro's level runs at code 9 on that extraction gave a window of 200 mV at ss_cold, 262 mV at fs_hot and 417 mV at sf_hot.

In the present column RBL has no capacitor of its own, and REFL runs only beside the latch, with one capacitor that matches its total to RBL's wiring and junction load (note "REFL's capacitor and the metal3 keep-out"). The wiring and the totals are given in `doc/column_layout.rst`.
