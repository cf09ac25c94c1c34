* two-stage buffer built only from binned devices

.subckt demo_inverter a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
* two pfets in series give the weaker pull-up
Xp1 y a mid vdd sky130_fd_pr__pfet_01v8 W = 1.12 L = 0.15 ad=0.325 as=0.325
+ pd=2.82 ps=2.82 $ 1.12 is a pfet bin only
Xp2 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.15 ad=0.325 as=0.325 pd=2.82 ps=2.82 ; second unit
.ends demo_inverter

.subckt demo_buffer a y vdd vss
X1 a b vdd vss demo_inverter
X2 b y vdd vss demo_inverter
Xw y vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.122 as=0.244 pd=1.42 ps=2.84
Xlong vss vdd vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad='0.42*0.29' as='0.42*0.29' pd=1.42 ps=1.42
Cw y vss 2f
.ends demo_buffer
