* devices without their junction areas

.subckt demo_bare a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends demo_bare
