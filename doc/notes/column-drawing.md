# Faults met while drawing the column

Four faults of the column script needed a change of the drawing before DRC and LVS passed.

The latch's gate contacts were computed with Tcl's integer division, so w/2 of a 1 um device came out as 0. Every gate via of the 1 um and 3 um devices landed half a width too low, on a source or drain contact, and LVS found q shorted to VDD, with all the latch's inner nodes and both supplies on one net. The offsets are computed in floating point now.

The VSS riser at the column's right edge stopped at the output latch's nfet row, above that row's own VSS track in the channel below it, so LVS found the sources of six nfets on a net of their own. The riser now runs down to the lowest VSS track.

The n-well that the kit's generator draws around each pfet reached 0.28 um from the nfet diffusion of the precharge row above when the pfet was drawn upside down (diff/tap.9, and an n-well notch under nwell.2a). The flipped pfets and everything below them moved 0.1 um down.

The gate contact of each REFL read device is reached only through li, so its metal1 pad was a lone 0.29 by 0.23 um piece under the metal1 minimum area (m1.6), and the metal3 under the stacked vias of the capacitor straps was under the metal3 minimum area (m3.6). Both pads were enlarged.
