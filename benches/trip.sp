saurel sense latch trip point in place, against the trim rule
.options klu
.param vdd=1.8

vdd vdd 0 {vdd}
vss vss 0 0

* clock, rising at 5, 25 and 45 ns, 4.0 ns high
vclk clk_drive 0 pulse(0 {vdd} 4.9n 0.2n 0.2n 3.8n 20n)
rclk clk_drive clk 300

* row 0 written with a one in cycle 0, read in cycle 1 while row 1 is written with a zero, row 1 read in cycle 2
vwe we_drive 0 pwl(0 0 5.9n 0 6.1n {vdd} 45.9n {vdd} 46.1n 0)
vd d_drive 0 pwl(0 0 5.9n 0 6.1n {vdd} 25.9n {vdd} 26.1n 0)
vwa0 wa0_drive 0 pwl(0 0 25.9n 0 26.1n {vdd})
vre re_drive 0 pwl(0 0 16.9n 0 17.1n {vdd})
vra0 ra0_drive 0 pwl(0 0 36.9n 0 37.1n {vdd})
rwe we_drive we 300
rd d_drive d 300
rwa0 wa0_drive wa0 300
rre re_drive re 300
rra0 ra0_drive ra0 300
rwa1 vss wa1 300
rwa2 vss wa2 300
rwa3 vss wa3 300
rra1 vss ra1 300
rra2 vss ra2 300
rra3 vss ra3 300

* trim pins, set by the search
vtrim0 trim0_drive 0 dc 0
vtrim1 trim1_drive 0 dc 0
vtrim2 trim2_drive 0 dc 0
vtrim3 trim3_drive 0 dc 0
vtrim4 trim4_drive 0 dc 0
rtrim0 trim0_drive trim0 300
rtrim1 trim1_drive trim1 300
rtrim2 trim2_drive trim2 300
rtrim3 trim3_drive trim3 300
rtrim4 trim4_drive trim4 300

* the column under test with its periphery
xtiming clk ck ckb sae preb pre wen wenb vdd vss saurel_timing
xrows ra0 ra1 ra2 ra3 re wa0 wa1 wa2 wa3 we ck ckb wen wenb
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15
+ vdd vss saurel_rowdrv
xladder trim0 trim1 trim2 trim3 trim4 vref vdd vss saurel_ladder
xwrite d ck ckb wen wenb wbl vdd vss saurel_wbldrv
xcol wbl rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15
+ preb pre vref sae q vdd vss saurel_column
xload q qn vdd vss saurel_inv
cload q vss 5f

* the other fifteen latches on vref, each on its own reference line, reading a precharged bitline
xother1 vref preb pre sae q1 vdd vss other_latch
xother2 vref preb pre sae q2 vdd vss other_latch
xother3 vref preb pre sae q3 vdd vss other_latch
xother4 vref preb pre sae q4 vdd vss other_latch
xother5 vref preb pre sae q5 vdd vss other_latch
xother6 vref preb pre sae q6 vdd vss other_latch
xother7 vref preb pre sae q7 vdd vss other_latch
xother8 vref preb pre sae q8 vdd vss other_latch
xother9 vref preb pre sae q9 vdd vss other_latch
xother10 vref preb pre sae q10 vdd vss other_latch
xother11 vref preb pre sae q11 vdd vss other_latch
xother12 vref preb pre sae q12 vdd vss other_latch
xother13 vref preb pre sae q13 vdd vss other_latch
xother14 vref preb pre sae q14 vdd vss other_latch
xother15 vref preb pre sae q15 vdd vss other_latch

* wire loads as in the macro, plus the gates of the fifteen columns and write drivers left out:
* 0.7 fF of read gate and 3.7 fF of write gate a cell, 1.5 fF of latch clock gate a driver
cwsae sae vss 20f
cwpreb preb vss 20f
cwpre pre vss 20f
cwvref vref vss 20f
cwck ck vss 43f
cwckb ckb vss 23f
cwwen wen vss 43f
cwwenb wenb vss 23f
cwr0 rwl0 vss 21f
cwr1 rwl1 vss 21f
cwr2 rwl2 vss 21f
cwr3 rwl3 vss 21f
cwr4 rwl4 vss 21f
cwr5 rwl5 vss 21f
cwr6 rwl6 vss 21f
cwr7 rwl7 vss 21f
cwr8 rwl8 vss 21f
cwr9 rwl9 vss 21f
cwr10 rwl10 vss 21f
cwr11 rwl11 vss 21f
cwr12 rwl12 vss 21f
cwr13 rwl13 vss 21f
cwr14 rwl14 vss 21f
cwr15 rwl15 vss 21f
cww0 wwlb0 vss 66f
cww1 wwlb1 vss 66f
cww2 wwlb2 vss 66f
cww3 wwlb3 vss 66f
cww4 wwlb4 vss 66f
cww5 wwlb5 vss 66f
cww6 wwlb6 vss 66f
cww7 wwlb7 vss 66f
cww8 wwlb8 vss 66f
cww9 wwlb9 vss 66f
cww10 wwlb10 vss 66f
cww11 wwlb11 vss 66f
cww12 wwlb12 vss 66f
cww13 wwlb13 vss 66f
cww14 wwlb14 vss 66f
cww15 wwlb15 vss 66f

* precharge, sampling switch and latch of a column, with its two lines loaded as in saurel_column
.subckt other_latch vref preb pre sae q vdd vss
xpre rbl refl vref preb pre vdd vss saurel_precharge
xsa rbl refl sae q vdd vss saurel_sa
xload q qn vdd vss saurel_inv
cload q vss 5f
xcrbl rbl vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcrefl refl vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
cwrbl rbl vss 6f
cwrefl refl vss 6f
crbl_refl rbl refl 0.3f
cwbl_rbl rbl vss 0.3f
cwbl_refl refl vss 0.1f
xr0 rbl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr1 rbl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr2 rbl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr3 rbl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr4 rbl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr5 rbl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr6 rbl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr7 rbl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr8 rbl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr9 rbl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr10 rbl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr11 rbl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr12 rbl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr13 rbl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr14 rbl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr15 rbl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd0 refl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1 refl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2 refl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd3 refl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd4 refl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd5 refl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd6 refl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd7 refl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd8 refl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd9 refl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd10 refl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd11 refl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd12 refl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd13 refl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd14 refl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd15 refl vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends other_latch

.control
save sae preb q vref xcol.rbl xcol.refl
rusage totalcputime
op
rusage totalcputime
tran 50p 55n 0 1n
rusage totalcputime
write trip_probe.raw
.endc
.end
