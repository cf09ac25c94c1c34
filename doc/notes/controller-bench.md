# Controller bench too slow for CI, and the flow's clock

The controller's bench around the model first took 8.5 minutes on one core with a hand-set typical parameter file. Nearly all of it went into the model's read integration, which ran its 20 ps steps in every clock cycle, also in the 250 cycles of each probe's hold, where no row is read. The model now integrates RBL only in a cycle that reads. Without a read the lines only leak, and nothing samples them before the next release. With the generated typical file the bench then took 2 minutes 18 s on one core (`python3 -m saurel.logic bench`, the tree of 978be5c), and 134 s in the pinned whole run of that commit.

The stock OpenROAD flow redefines the clock from its period alone after global routing, which drops the 3.75 ns high time of the constraints and with it the paths that close at the falling edge. `flow/keep_waveform.tcl` is sourced before that step to keep the waveform and after it to restore it. The slack is then taken in a timing session of its own on the routed design with the project's constraints, which carry the 5% derate, and the flow's own final figures agree with it within 5 ps.
