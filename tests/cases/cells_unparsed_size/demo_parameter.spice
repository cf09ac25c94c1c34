* a width given by a parameter

.subckt demo_parameter a y vss wn=0.42
Xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends demo_parameter
