* read source: holds the storage devices' sources at a fraction of the supply less a threshold

.subckt saurel_readsource vread vrs vdd vss
* bias of the follower, a few microamps at every corner
Xbias x vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* follower from the ladder's tap 18 (0.763 of the supply). vrs sits a threshold with body effect below
* it, so it falls where the nfets are slow and rises where they are fast, with the zeros they hold
Xfollow x vread vrs vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sink: narrow, so that x sits well above vrs and the follower stays saturated. its gate swings up to the
* supply while sixteen bitlines discharge into vrs
Xsink vrs x vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* decoupling, about 2.7 pF of gate behind one ladder unit (1.1 kOhm). with no read current the resistor's zero
* keeps 65 degrees of phase margin at every corner, where the bare capacitor left 14 at ss_cold. while the
* bitlines discharge into vrs the margin is lower and the response peaks above 1 dB, but the loop stays stable
Xzero vrs decap vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xdecap1 vdd decap vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xdecap2 vdd decap vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xdecap3 vdd decap vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xdecap4 vdd decap vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xdecap5 vdd decap vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xdecap6 vdd decap vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xdecap7 vdd decap vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xdecap8 vdd decap vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends saurel_readsource
