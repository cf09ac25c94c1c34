# Drawing the output latch's pull-ups

The pull-ups of q and qb are pfets whose gates are the latch outputs outf and outr. In the 13.5 um column they were first drawn as two-finger 1.68 um devices, and the kit's generator put the second finger's gate contact on the VDD tap rail below, where DRC failed. A second single-finger unit in the output latch's pfet row then shorted set and reset to VDD through its diffusion stub over the set riser, which LVS caught. Moved inside the riser, that unit passed DRC and LVS, but its gate wiring loaded outf and the access at sf, 1.62 V and 0 C grew from 5.479 to 5.507 ns, so it was taken out (note "Output latched late at ss_cold after trim"). One single-finger pull-up a side beside the inverter pfet was kept.

In the narrow column each pull-up is a single-finger instance beside its side's inverter pfet, on a diffusion of its own, and the two gates of a side face up and are joined in li to outr or outf. The generator contacts two short fingers of one device on opposite sides, so the two could not share a diffusion and a contact (note "Generated transistors in the narrow column").
