# Read source ringing at the slow corner

The first read source held vrs with a flipped voltage follower and 0.7 pF of gate capacitance straight on vrs. Its closed-loop response from the ladder's tap peaked 5.3 dB at tt and 9.2 dB at ss_cold, near 250 MHz, and a 1.3 pC step of read current (sixteen bitlines at once) left vrs ringing 160 mV below its rest level (`benches/readsource.sp` on the schematic). With the loop broken at the sink's gate, the loop gain crossed unity at 180 to 250 MHz with 14 degrees of phase margin at ss_cold and 30 at tt (`benches/study/readsource_loop.py`). More decoupling alone (16 units of 5/8 um) only reached 29 degrees at ss_cold.

## Fix

The decoupling is now eight 5/8 um pfet gates (about 2.7 pF) behind one ladder unit of res_high_po (1.1 kOhm). The resistor puts a zero in the loop near its crossover, and the capacitor still takes the read current's fast edge. With no read current, which is how `benches/readsource.sp` runs the follower, the loop keeps 69 degrees or more at the five corners and at the crossings of the supply and temperature ranges, and the closed-loop response peaks 0.24 dB at ss_cold and not at all elsewhere (row `readsource_peaking`). With read current flowing the phase margin is lower and the response peaks above 1 dB, but the loop stays stable and every read is right. The bench's deck with a dc load of 100 uA on vrs peaks 4.76 dB at tt, 4.21 dB at ss_cold and 3.65 dB at ff_hot (schematic, tree of 4991d3d, run by hand outside CI).

At 1.98 V the follower runs out of headroom, its loop gain falls to 28 dB and its crossover to 11 MHz, so vrs recovers slowly from a read that discharges every bitline into it: 9.5 mV remain at sf_hot when the next read starts, against 0.01 to 3.7 mV at the other corners. That is printed by the bench and is part of every transistor run of the macro, where a later read sees it.
