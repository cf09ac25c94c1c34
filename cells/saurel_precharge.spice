* read bitline precharge and reference line sampling

.subckt saurel_precharge rbl refl vref preb pre vdd vss
* precharge pfet: restores a fully discharged rbl within the 13 ns low phase at ss_cold
Xpre rbl preb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* refl sampling gate: both polarities, because vref spans half to nearly all of the supply
Xsn refl pre vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsp refl preb vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* dummy sampling gate on rbl, so that rbl takes the kick that refl takes when the lines are released.
* refl carries no dummy of the precharge pfet: the trim rule sets the code from rbl against the taps, so
* refl must stay at its tap, and the rest of rbl's kick is part of the level that the rule reads
Xdsn rbl pre rbl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xdsp rbl preb rbl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends saurel_precharge
