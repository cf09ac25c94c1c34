* one column: sixteen cells on rbl and wbl, precharge, reference line and latch
* the storage nodes are column nets (sn0 to sn15), so that a probe reads the same name in the extracted column

.include saurel_bitcell.spice
.include saurel_precharge.spice
.include saurel_sa.spice

.subckt saurel_column wbl rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15
+ preb pre vref sae q vdd vss
Xc0 wbl wwlb0 rbl rwl0 sn0 vdd vss saurel_bitcell
Xc1 wbl wwlb1 rbl rwl1 sn1 vdd vss saurel_bitcell
Xc2 wbl wwlb2 rbl rwl2 sn2 vdd vss saurel_bitcell
Xc3 wbl wwlb3 rbl rwl3 sn3 vdd vss saurel_bitcell
Xc4 wbl wwlb4 rbl rwl4 sn4 vdd vss saurel_bitcell
Xc5 wbl wwlb5 rbl rwl5 sn5 vdd vss saurel_bitcell
Xc6 wbl wwlb6 rbl rwl6 sn6 vdd vss saurel_bitcell
Xc7 wbl wwlb7 rbl rwl7 sn7 vdd vss saurel_bitcell
Xc8 wbl wwlb8 rbl rwl8 sn8 vdd vss saurel_bitcell
Xc9 wbl wwlb9 rbl rwl9 sn9 vdd vss saurel_bitcell
Xc10 wbl wwlb10 rbl rwl10 sn10 vdd vss saurel_bitcell
Xc11 wbl wwlb11 rbl rwl11 sn11 vdd vss saurel_bitcell
Xc12 wbl wwlb12 rbl rwl12 sn12 vdd vss saurel_bitcell
Xc13 wbl wwlb13 rbl rwl13 sn13 vdd vss saurel_bitcell
Xc14 wbl wwlb14 rbl rwl14 sn14 vdd vss saurel_bitcell
Xc15 wbl wwlb15 rbl rwl15 sn15 vdd vss saurel_bitcell

* reference line load: sixteen read devices held off, as wide as those on rbl
Xd0 refl vss vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
Xd1 refl vss vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
Xd2 refl vss vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
Xd3 refl vss vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
Xd4 refl vss vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
Xd5 refl vss vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
Xd6 refl vss vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
Xd7 refl vss vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
Xd8 refl vss vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
Xd9 refl vss vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
Xd10 refl vss vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
Xd11 refl vss vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
Xd12 refl vss vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
Xd13 refl vss vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
Xd14 refl vss vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
Xd15 refl vss vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* bitline capacitors at the generator's minimum (2 x 2, about 9.5 fF), because the drawn wiring of about
* 22 fF a line now carries most of the load. equal on rbl and refl, they keep the latch kick common mode
* and bring each line near its design load
Xcrbl rbl vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xcrefl refl vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

Xpre rbl refl vref preb pre vdd vss saurel_precharge
Xsa rbl refl sae q vdd vss saurel_sa

.ends saurel_column
