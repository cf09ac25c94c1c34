* 3t gain cell, storage node sn on the storage device's gate

.subckt saurel_bitcell wbl wwlb rbl rwl sn vdd vss
* write pfet: a one passes at full supply, a zero stops near the pfet threshold. 1 um keeps its leakage low for the hold
Xw sn wwlb wbl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* storage nfet: 8 um limits the current of a zero, which still holds about 1.1 V, and gives sn 25 fF of gate
Xs mid sn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* read nfet: minimum size, so the read path is set by the storage device
Xr rbl rwl mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends saurel_bitcell
