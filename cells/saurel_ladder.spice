* 5-bit read reference ladder

* tap 18 is also a port, the reference of the read source
.subckt saurel_ladder trim0 trim1 trim2 trim3 trim4 vref tap18 vdd vss

* every unit is the same res_high_po (about 1.1 kOhm, 77 kOhm in all at tt), because the
* head resistance is a large part of a unit and only identical units keep the tap ratios
* bottom leg, 33.5 units (the half unit is two in parallel)
Xhalf1 vss bottom0 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xhalf2 vss bottom0 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xbottom1 bottom0 bottom1 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xbottom2 bottom1 bottom2 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xbottom3 bottom2 bottom3 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xbottom4 bottom3 bottom4 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xbottom5 bottom4 bottom5 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xbottom6 bottom5 bottom6 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xbottom7 bottom6 bottom7 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xbottom8 bottom7 bottom8 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xbottom9 bottom8 bottom9 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xbottom10 bottom9 bottom10 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xbottom11 bottom10 bottom11 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xbottom12 bottom11 bottom12 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xbottom13 bottom12 bottom13 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xbottom14 bottom13 bottom14 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xbottom15 bottom14 bottom15 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xbottom16 bottom15 bottom16 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xbottom17 bottom16 bottom17 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xbottom18 bottom17 bottom18 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xbottom19 bottom18 bottom19 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xbottom20 bottom19 bottom20 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xbottom21 bottom20 bottom21 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xbottom22 bottom21 bottom22 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xbottom23 bottom22 bottom23 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xbottom24 bottom23 bottom24 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xbottom25 bottom24 bottom25 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xbottom26 bottom25 bottom26 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xbottom27 bottom26 bottom27 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xbottom28 bottom27 bottom28 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xbottom29 bottom28 bottom29 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xbottom30 bottom29 bottom30 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xbottom31 bottom30 bottom31 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xbottom32 bottom31 bottom32 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xbottom33 bottom32 tap0 vss sky130_fd_pr__res_high_po w=0.69 l=1.3

* one unit a code
Xstep1 tap0 tap1 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xstep2 tap1 tap2 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xstep3 tap2 tap3 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xstep4 tap3 tap4 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xstep5 tap4 tap5 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xstep6 tap5 tap6 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xstep7 tap6 tap7 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xstep8 tap7 tap8 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xstep9 tap8 tap9 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xstep10 tap9 tap10 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xstep11 tap10 tap11 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xstep12 tap11 tap12 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xstep13 tap12 tap13 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xstep14 tap13 tap14 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xstep15 tap14 tap15 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xstep16 tap15 tap16 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xstep17 tap16 tap17 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xstep18 tap17 tap18 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xstep19 tap18 tap19 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xstep20 tap19 tap20 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xstep21 tap20 tap21 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xstep22 tap21 tap22 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xstep23 tap22 tap23 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xstep24 tap23 tap24 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xstep25 tap24 tap25 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xstep26 tap25 tap26 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xstep27 tap26 tap27 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xstep28 tap27 tap28 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xstep29 tap28 tap29 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xstep30 tap29 tap30 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xstep31 tap30 tap31 vss sky130_fd_pr__res_high_po w=0.69 l=1.3

* top leg, 3 units
Xtop1 tap31 top1 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xtop2 top1 top2 vss sky130_fd_pr__res_high_po w=0.69 l=1.3
Xtop3 top2 vdd vss sky130_fd_pr__res_high_po w=0.69 l=1.3

* select complements, minimum size because the code is static
Xinvn0 trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinvp0 trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xinvn1 trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinvp1 trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xinvn2 trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinvp2 trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xinvn3 trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinvp3 trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xinvn4 trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xinvp4 trim4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* The lower half of the tree (taps 0 to 15) passes 0.50 to 0.72 of the supply, where at 1.62 V
* and 0 C a switch with its wells at the rails barely conducts. Its nfets therefore sit in a
* p-well isolated by deep n-well and tied to tap0, and its pfets in an n-well tied to tap15,
* the lowest and highest levels that they pass. Each of its switches is three in parallel.

* tree level 1, trim0
Xswitch1_0a tap0 level1_0 trim0_b trim0 tap15 tap0 saurel_ladder_switch
Xswitch1_0b tap0 level1_0 trim0_b trim0 tap15 tap0 saurel_ladder_switch
Xswitch1_0c tap0 level1_0 trim0_b trim0 tap15 tap0 saurel_ladder_switch
Xswitch1_1a tap1 level1_0 trim0 trim0_b tap15 tap0 saurel_ladder_switch
Xswitch1_1b tap1 level1_0 trim0 trim0_b tap15 tap0 saurel_ladder_switch
Xswitch1_1c tap1 level1_0 trim0 trim0_b tap15 tap0 saurel_ladder_switch
Xswitch1_2a tap2 level1_1 trim0_b trim0 tap15 tap0 saurel_ladder_switch
Xswitch1_2b tap2 level1_1 trim0_b trim0 tap15 tap0 saurel_ladder_switch
Xswitch1_2c tap2 level1_1 trim0_b trim0 tap15 tap0 saurel_ladder_switch
Xswitch1_3a tap3 level1_1 trim0 trim0_b tap15 tap0 saurel_ladder_switch
Xswitch1_3b tap3 level1_1 trim0 trim0_b tap15 tap0 saurel_ladder_switch
Xswitch1_3c tap3 level1_1 trim0 trim0_b tap15 tap0 saurel_ladder_switch
Xswitch1_4a tap4 level1_2 trim0_b trim0 tap15 tap0 saurel_ladder_switch
Xswitch1_4b tap4 level1_2 trim0_b trim0 tap15 tap0 saurel_ladder_switch
Xswitch1_4c tap4 level1_2 trim0_b trim0 tap15 tap0 saurel_ladder_switch
Xswitch1_5a tap5 level1_2 trim0 trim0_b tap15 tap0 saurel_ladder_switch
Xswitch1_5b tap5 level1_2 trim0 trim0_b tap15 tap0 saurel_ladder_switch
Xswitch1_5c tap5 level1_2 trim0 trim0_b tap15 tap0 saurel_ladder_switch
Xswitch1_6a tap6 level1_3 trim0_b trim0 tap15 tap0 saurel_ladder_switch
Xswitch1_6b tap6 level1_3 trim0_b trim0 tap15 tap0 saurel_ladder_switch
Xswitch1_6c tap6 level1_3 trim0_b trim0 tap15 tap0 saurel_ladder_switch
Xswitch1_7a tap7 level1_3 trim0 trim0_b tap15 tap0 saurel_ladder_switch
Xswitch1_7b tap7 level1_3 trim0 trim0_b tap15 tap0 saurel_ladder_switch
Xswitch1_7c tap7 level1_3 trim0 trim0_b tap15 tap0 saurel_ladder_switch
Xswitch1_8a tap8 level1_4 trim0_b trim0 tap15 tap0 saurel_ladder_switch
Xswitch1_8b tap8 level1_4 trim0_b trim0 tap15 tap0 saurel_ladder_switch
Xswitch1_8c tap8 level1_4 trim0_b trim0 tap15 tap0 saurel_ladder_switch
Xswitch1_9a tap9 level1_4 trim0 trim0_b tap15 tap0 saurel_ladder_switch
Xswitch1_9b tap9 level1_4 trim0 trim0_b tap15 tap0 saurel_ladder_switch
Xswitch1_9c tap9 level1_4 trim0 trim0_b tap15 tap0 saurel_ladder_switch
Xswitch1_10a tap10 level1_5 trim0_b trim0 tap15 tap0 saurel_ladder_switch
Xswitch1_10b tap10 level1_5 trim0_b trim0 tap15 tap0 saurel_ladder_switch
Xswitch1_10c tap10 level1_5 trim0_b trim0 tap15 tap0 saurel_ladder_switch
Xswitch1_11a tap11 level1_5 trim0 trim0_b tap15 tap0 saurel_ladder_switch
Xswitch1_11b tap11 level1_5 trim0 trim0_b tap15 tap0 saurel_ladder_switch
Xswitch1_11c tap11 level1_5 trim0 trim0_b tap15 tap0 saurel_ladder_switch
Xswitch1_12a tap12 level1_6 trim0_b trim0 tap15 tap0 saurel_ladder_switch
Xswitch1_12b tap12 level1_6 trim0_b trim0 tap15 tap0 saurel_ladder_switch
Xswitch1_12c tap12 level1_6 trim0_b trim0 tap15 tap0 saurel_ladder_switch
Xswitch1_13a tap13 level1_6 trim0 trim0_b tap15 tap0 saurel_ladder_switch
Xswitch1_13b tap13 level1_6 trim0 trim0_b tap15 tap0 saurel_ladder_switch
Xswitch1_13c tap13 level1_6 trim0 trim0_b tap15 tap0 saurel_ladder_switch
Xswitch1_14a tap14 level1_7 trim0_b trim0 tap15 tap0 saurel_ladder_switch
Xswitch1_14b tap14 level1_7 trim0_b trim0 tap15 tap0 saurel_ladder_switch
Xswitch1_14c tap14 level1_7 trim0_b trim0 tap15 tap0 saurel_ladder_switch
Xswitch1_15a tap15 level1_7 trim0 trim0_b tap15 tap0 saurel_ladder_switch
Xswitch1_15b tap15 level1_7 trim0 trim0_b tap15 tap0 saurel_ladder_switch
Xswitch1_15c tap15 level1_7 trim0 trim0_b tap15 tap0 saurel_ladder_switch
Xswitch1_16 tap16 level1_8 trim0_b trim0 vdd vss saurel_ladder_switch
Xswitch1_17 tap17 level1_8 trim0 trim0_b vdd vss saurel_ladder_switch
Xswitch1_18 tap18 level1_9 trim0_b trim0 vdd vss saurel_ladder_switch
Xswitch1_19 tap19 level1_9 trim0 trim0_b vdd vss saurel_ladder_switch
Xswitch1_20 tap20 level1_10 trim0_b trim0 vdd vss saurel_ladder_switch
Xswitch1_21 tap21 level1_10 trim0 trim0_b vdd vss saurel_ladder_switch
Xswitch1_22 tap22 level1_11 trim0_b trim0 vdd vss saurel_ladder_switch
Xswitch1_23 tap23 level1_11 trim0 trim0_b vdd vss saurel_ladder_switch
Xswitch1_24 tap24 level1_12 trim0_b trim0 vdd vss saurel_ladder_switch
Xswitch1_25 tap25 level1_12 trim0 trim0_b vdd vss saurel_ladder_switch
Xswitch1_26 tap26 level1_13 trim0_b trim0 vdd vss saurel_ladder_switch
Xswitch1_27 tap27 level1_13 trim0 trim0_b vdd vss saurel_ladder_switch
Xswitch1_28 tap28 level1_14 trim0_b trim0 vdd vss saurel_ladder_switch
Xswitch1_29 tap29 level1_14 trim0 trim0_b vdd vss saurel_ladder_switch
Xswitch1_30 tap30 level1_15 trim0_b trim0 vdd vss saurel_ladder_switch
Xswitch1_31 tap31 level1_15 trim0 trim0_b vdd vss saurel_ladder_switch

* tree level 2, trim1
Xswitch2_0a level1_0 level2_0 trim1_b trim1 tap15 tap0 saurel_ladder_switch
Xswitch2_0b level1_0 level2_0 trim1_b trim1 tap15 tap0 saurel_ladder_switch
Xswitch2_0c level1_0 level2_0 trim1_b trim1 tap15 tap0 saurel_ladder_switch
Xswitch2_1a level1_1 level2_0 trim1 trim1_b tap15 tap0 saurel_ladder_switch
Xswitch2_1b level1_1 level2_0 trim1 trim1_b tap15 tap0 saurel_ladder_switch
Xswitch2_1c level1_1 level2_0 trim1 trim1_b tap15 tap0 saurel_ladder_switch
Xswitch2_2a level1_2 level2_1 trim1_b trim1 tap15 tap0 saurel_ladder_switch
Xswitch2_2b level1_2 level2_1 trim1_b trim1 tap15 tap0 saurel_ladder_switch
Xswitch2_2c level1_2 level2_1 trim1_b trim1 tap15 tap0 saurel_ladder_switch
Xswitch2_3a level1_3 level2_1 trim1 trim1_b tap15 tap0 saurel_ladder_switch
Xswitch2_3b level1_3 level2_1 trim1 trim1_b tap15 tap0 saurel_ladder_switch
Xswitch2_3c level1_3 level2_1 trim1 trim1_b tap15 tap0 saurel_ladder_switch
Xswitch2_4a level1_4 level2_2 trim1_b trim1 tap15 tap0 saurel_ladder_switch
Xswitch2_4b level1_4 level2_2 trim1_b trim1 tap15 tap0 saurel_ladder_switch
Xswitch2_4c level1_4 level2_2 trim1_b trim1 tap15 tap0 saurel_ladder_switch
Xswitch2_5a level1_5 level2_2 trim1 trim1_b tap15 tap0 saurel_ladder_switch
Xswitch2_5b level1_5 level2_2 trim1 trim1_b tap15 tap0 saurel_ladder_switch
Xswitch2_5c level1_5 level2_2 trim1 trim1_b tap15 tap0 saurel_ladder_switch
Xswitch2_6a level1_6 level2_3 trim1_b trim1 tap15 tap0 saurel_ladder_switch
Xswitch2_6b level1_6 level2_3 trim1_b trim1 tap15 tap0 saurel_ladder_switch
Xswitch2_6c level1_6 level2_3 trim1_b trim1 tap15 tap0 saurel_ladder_switch
Xswitch2_7a level1_7 level2_3 trim1 trim1_b tap15 tap0 saurel_ladder_switch
Xswitch2_7b level1_7 level2_3 trim1 trim1_b tap15 tap0 saurel_ladder_switch
Xswitch2_7c level1_7 level2_3 trim1 trim1_b tap15 tap0 saurel_ladder_switch
Xswitch2_8 level1_8 level2_4 trim1_b trim1 vdd vss saurel_ladder_switch
Xswitch2_9 level1_9 level2_4 trim1 trim1_b vdd vss saurel_ladder_switch
Xswitch2_10 level1_10 level2_5 trim1_b trim1 vdd vss saurel_ladder_switch
Xswitch2_11 level1_11 level2_5 trim1 trim1_b vdd vss saurel_ladder_switch
Xswitch2_12 level1_12 level2_6 trim1_b trim1 vdd vss saurel_ladder_switch
Xswitch2_13 level1_13 level2_6 trim1 trim1_b vdd vss saurel_ladder_switch
Xswitch2_14 level1_14 level2_7 trim1_b trim1 vdd vss saurel_ladder_switch
Xswitch2_15 level1_15 level2_7 trim1 trim1_b vdd vss saurel_ladder_switch

* tree level 3, trim2
Xswitch3_0a level2_0 level3_0 trim2_b trim2 tap15 tap0 saurel_ladder_switch
Xswitch3_0b level2_0 level3_0 trim2_b trim2 tap15 tap0 saurel_ladder_switch
Xswitch3_0c level2_0 level3_0 trim2_b trim2 tap15 tap0 saurel_ladder_switch
Xswitch3_1a level2_1 level3_0 trim2 trim2_b tap15 tap0 saurel_ladder_switch
Xswitch3_1b level2_1 level3_0 trim2 trim2_b tap15 tap0 saurel_ladder_switch
Xswitch3_1c level2_1 level3_0 trim2 trim2_b tap15 tap0 saurel_ladder_switch
Xswitch3_2a level2_2 level3_1 trim2_b trim2 tap15 tap0 saurel_ladder_switch
Xswitch3_2b level2_2 level3_1 trim2_b trim2 tap15 tap0 saurel_ladder_switch
Xswitch3_2c level2_2 level3_1 trim2_b trim2 tap15 tap0 saurel_ladder_switch
Xswitch3_3a level2_3 level3_1 trim2 trim2_b tap15 tap0 saurel_ladder_switch
Xswitch3_3b level2_3 level3_1 trim2 trim2_b tap15 tap0 saurel_ladder_switch
Xswitch3_3c level2_3 level3_1 trim2 trim2_b tap15 tap0 saurel_ladder_switch
Xswitch3_4 level2_4 level3_2 trim2_b trim2 vdd vss saurel_ladder_switch
Xswitch3_5 level2_5 level3_2 trim2 trim2_b vdd vss saurel_ladder_switch
Xswitch3_6 level2_6 level3_3 trim2_b trim2 vdd vss saurel_ladder_switch
Xswitch3_7 level2_7 level3_3 trim2 trim2_b vdd vss saurel_ladder_switch

* tree level 4, trim3
Xswitch4_0a level3_0 level4_0 trim3_b trim3 tap15 tap0 saurel_ladder_switch
Xswitch4_0b level3_0 level4_0 trim3_b trim3 tap15 tap0 saurel_ladder_switch
Xswitch4_0c level3_0 level4_0 trim3_b trim3 tap15 tap0 saurel_ladder_switch
Xswitch4_1a level3_1 level4_0 trim3 trim3_b tap15 tap0 saurel_ladder_switch
Xswitch4_1b level3_1 level4_0 trim3 trim3_b tap15 tap0 saurel_ladder_switch
Xswitch4_1c level3_1 level4_0 trim3 trim3_b tap15 tap0 saurel_ladder_switch
Xswitch4_2 level3_2 level4_1 trim3_b trim3 vdd vss saurel_ladder_switch
Xswitch4_3 level3_3 level4_1 trim3 trim3_b vdd vss saurel_ladder_switch

* tree level 5, trim4
* vref spans the whole range, so the lower switch keeps its n-well at vdd and is four in parallel
Xswitch5_0a level4_0 vref trim4_b trim4 vdd tap0 saurel_ladder_switch
Xswitch5_0b level4_0 vref trim4_b trim4 vdd tap0 saurel_ladder_switch
Xswitch5_0c level4_0 vref trim4_b trim4 vdd tap0 saurel_ladder_switch
Xswitch5_0d level4_0 vref trim4_b trim4 vdd tap0 saurel_ladder_switch
Xswitch5_1 level4_1 vref trim4 trim4_b vdd vss saurel_ladder_switch

* vref decoupling, 2 pF: settles within 500 ns of a code change through the tree (4 pF took 700 ns at
* ss_cold) and holds most of the step of the sixteen reference lines reconnecting
Xdecap1 vref vss sky130_fd_pr__cap_mim_m3_1 w=25 l=20
Xdecap2 vref vss sky130_fd_pr__cap_mim_m3_1 w=25 l=20
.ends saurel_ladder

* transmission gate of the tree, wide because five are in series
.subckt saurel_ladder_switch a b on off nwell pwell
Xn a on b pwell sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
Xp a off b nwell sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
.ends saurel_ladder_switch
