# Faults met while drawing the column

Four faults of the first column script (the 13.5 um column, since redrawn) needed a change of the drawing before DRC and LVS passed. The structures named here are no longer drawn, and the present column is described in `doc/column_layout.rst`.

The latch's gate contacts were computed with Tcl's integer division, so w/2 of a 1 um device came out as 0, every gate via of the 1 um and 3 um devices landed on a source or drain contact, and LVS found q shorted to VDD. Offsets have been computed in floating point since.

A VSS riser at the column's right edge stopped above the lowest VSS track, so LVS found the sources of six nfets on a net of their own. The riser was run down to that track.

The n-well that the kit's generator draws around each pfet reached 0.28 um from the nfet diffusion of the precharge row when the pfet was drawn upside down (diff/tap.9). The flipped pfets were moved 0.1 um down. The same well, which follows the pfet out to its gate contact, is why the precharge pfet of the present column sits further right (note "Generated transistors in the narrow column").

The gate contact of each REFL read device was reached only through li, so its metal1 pad was under the metal1 minimum area (m1.6), and the metal3 under stacked vias was under the metal3 minimum area (m3.6). Both pads were enlarged.
