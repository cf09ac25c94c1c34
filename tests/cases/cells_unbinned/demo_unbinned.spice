* devices off the characterized bins

.subckt demo_unbinned a y vdd vss
Xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.13 as=0.13 pd=1.48 ps=1.48
Xn2 y a vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.325 as=0.325 pd=2.82 ps=2.82
Xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.16 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xp2 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends demo_unbinned
