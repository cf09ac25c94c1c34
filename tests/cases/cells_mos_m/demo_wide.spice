* a MOS widened with m=

.subckt demo_wide a y vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2
.ends demo_wide
