* 3t gain cell, storage node sn on the storage device's gate

.subckt saurel_bitcell wbl wwlb rbl rwl sn vdd vss
* write pfet: a one passes at full supply, a zero stops near the pfet threshold. 1 um keeps its leakage low for the hold
Xw sn wwlb wbl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* storage nfet: 8 um limits the current of a zero, which still holds 1.1 to 1.35 V, and gives sn a large gate.
* 0.55 wide because the drawn bitline's wiring (about 21 fF) slowed a held one, and 0.55/8 is the next characterized width
Xs mid sn vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=8 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
* read nfet: minimum length, at the storage device's width so that the two sit in one diffusion row
Xr rbl rwl mid vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
.ends saurel_bitcell
