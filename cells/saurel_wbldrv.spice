* write bitline driver with its data latches

.include saurel_logic.spice

.subckt saurel_wbldrv d ck ckb wen wenb wbl vdd vss
* capture at the falling clock edge
Xcapture d ck ckb held heldb vdd vss saurel_latch
* launch only in the write window, after the strobe, so wbl never moves while rbl floats
Xlaunch held wen wenb next nextb vdd vss saurel_latch
Xdrive nextb wbl vdd vss saurel_inv4
.ends saurel_wbldrv
