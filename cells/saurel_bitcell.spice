* 3t gain cell, storage node sn on the storage device's gate

.subckt saurel_bitcell wbl wwlb rbl rwl sn vrs vdd vss
* write pfet: a one passes at full supply, a zero stops near the pfet threshold. 1 um keeps its leakage low for the hold
Xw sn wwlb wbl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* storage nfet on the read source vrs, which sits 0.3 to 0.5 V above ground, so a zero at 1.0 to 1.2 V is held
* below threshold and a one at the supply or above conducts. 0.55/0.5 gives a 64-cell bitline 230 mV/ns at ss
Xs mid sn vrs vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
* read nfet: minimum length, at the storage device's width so that the two share one diffusion
Xr rbl rwl mid vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
.ends saurel_bitcell
