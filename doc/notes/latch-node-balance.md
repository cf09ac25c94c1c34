# Balance of the latch's inner nets in the narrow column

After the input pair had been split into three diffusions a row, `signoff extract signoff/saurel_column.toml saurel_column` gave 5.33 fF of wiring on dr and 5.75 fF on df, and 4.85 fF on outr and 5.00 fF on outf, where the wide column had matched both pairs within 0.1 fF. Three parts of the drawing were one-sided:

- The tail's track in the pair's middle channel lay between the two df tracks, so df took 2.10 fF from the tail and dr 1.25 fF.
- sae reached the tail's gates in one metal2 line left of the axis, beside dr's strap (0.33 fF to dr, 0.17 fF to df).
- The metal3 vss trunk ran down the right edge past the output stage, while the vdd trunk on the left stopped at the pfets' well tap.

## Fix

The middle channel's tracks are ordered dr, df, tail, dr, df from row 1 down, which keeps every stub from row 1 on a track above those from row 2 in the same column. sae comes down in two metal2 lines, 0.44 um either side of the axis, to the tail's gates. The vdd trunk moved to 0.35 um from the left edge, the mirror of the vss trunk, and runs down to the output stage's vdd track, and the metal2 lines of outr and outf to the inverter nfets moved with it.

The extraction then gave 5.52 and 5.54 fF on dr and df, and 5.00 and 5.02 fF on outr and outf. With generated transistors (note "Generated transistors in the narrow column") the same wiring gives 5.57 and 5.60 fF, and 5.47 and 5.48 fF.
