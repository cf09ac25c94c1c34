* a low-threshold device and a bare model card instance

.subckt demo_other a y vss
Xlvt y a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mraw y a vss vss nshort_model.1 w=0.42 l=0.15
.ends demo_other
