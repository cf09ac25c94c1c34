* read and write row decoders with their wordline drivers

.include saurel_logic.spice

.subckt saurel_rowdrv ra0 ra1 ra2 ra3 re wa0 wa1 wa2 wa3 we ck ckb rwinb wen wenb
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15
+ vdd vss
* read address latches, open while the clock is low, so the address holds through the read phase
Xlr0 ra0 ckb ck r0 r0b vdd vss saurel_latch
Xlr1 ra1 ckb ck r1 r1b vdd vss saurel_latch
Xlr2 ra2 ckb ck r2 r2b vdd vss saurel_latch
Xlr3 ra3 ckb ck r3 r3b vdd vss saurel_latch
Xlre re ckb ck ren renb vdd vss saurel_latch

* write address latches, open while the clock is high, so the address holds through the write window
Xlw0 wa0 ck ckb w0 w0b vdd vss saurel_latch
Xlw1 wa1 ck ckb w1 w1b vdd vss saurel_latch
Xlw2 wa2 ck ckb w2 w2b vdd vss saurel_latch
Xlw3 wa3 ck ckb w3 w3b vdd vss saurel_latch
Xlwe we ck ckb wel welb vdd vss saurel_latch

* read predecode, gated by the timing's read window, which closes before the strobe
Xrg rwinb renb rgate vdd vss saurel_nor2
Xra0 r1b r0b rgate pa0b vdd vss saurel_nand3
Xra1 r1b r0 rgate pa1b vdd vss saurel_nand3
Xra2 r1 r0b rgate pa2b vdd vss saurel_nand3
Xra3 r1 r0 rgate pa3b vdd vss saurel_nand3
Xrb0 r3b r2b pb0b vdd vss saurel_nand2
Xrb1 r3b r2 pb1b vdd vss saurel_nand2
Xrb2 r3 r2b pb2b vdd vss saurel_nand2
Xrb3 r3 r2 pb3b vdd vss saurel_nand2

* read wordline drivers
Xrwl0 pa0b pb0b rwl0 vdd vss saurel_rwlnor2
Xrwl1 pa1b pb0b rwl1 vdd vss saurel_rwlnor2
Xrwl2 pa2b pb0b rwl2 vdd vss saurel_rwlnor2
Xrwl3 pa3b pb0b rwl3 vdd vss saurel_rwlnor2
Xrwl4 pa0b pb1b rwl4 vdd vss saurel_rwlnor2
Xrwl5 pa1b pb1b rwl5 vdd vss saurel_rwlnor2
Xrwl6 pa2b pb1b rwl6 vdd vss saurel_rwlnor2
Xrwl7 pa3b pb1b rwl7 vdd vss saurel_rwlnor2
Xrwl8 pa0b pb2b rwl8 vdd vss saurel_rwlnor2
Xrwl9 pa1b pb2b rwl9 vdd vss saurel_rwlnor2
Xrwl10 pa2b pb2b rwl10 vdd vss saurel_rwlnor2
Xrwl11 pa3b pb2b rwl11 vdd vss saurel_rwlnor2
Xrwl12 pa0b pb3b rwl12 vdd vss saurel_rwlnor2
Xrwl13 pa1b pb3b rwl13 vdd vss saurel_rwlnor2
Xrwl14 pa2b pb3b rwl14 vdd vss saurel_rwlnor2
Xrwl15 pa3b pb3b rwl15 vdd vss saurel_rwlnor2

* write predecode, gated by the write window
Xwg wenb welb wgate vdd vss saurel_nor2
Xwa0 w1b w0b wgate qa0b vdd vss saurel_nand3
Xwa1 w1b w0 wgate qa1b vdd vss saurel_nand3
Xwa2 w1 w0b wgate qa2b vdd vss saurel_nand3
Xwa3 w1 w0 wgate qa3b vdd vss saurel_nand3
Xia0 qa0b qa0 vdd vss saurel_inv
Xia1 qa1b qa1 vdd vss saurel_inv
Xia2 qa2b qa2 vdd vss saurel_inv
Xia3 qa3b qa3 vdd vss saurel_inv
Xwb0 w3b w2b qb0b vdd vss saurel_nand2
Xwb1 w3b w2 qb1b vdd vss saurel_nand2
Xwb2 w3 w2b qb2b vdd vss saurel_nand2
Xwb3 w3 w2 qb3b vdd vss saurel_nand2
Xib0 qb0b qb0 vdd vss saurel_inv
Xib1 qb1b qb1 vdd vss saurel_inv
Xib2 qb2b qb2 vdd vss saurel_inv
Xib3 qb3b qb3 vdd vss saurel_inv

* write wordline drivers, active low for the pfet write devices
Xwwl0 qa0 qb0 wwlb0 vdd vss saurel_nand2
Xwwl1 qa1 qb0 wwlb1 vdd vss saurel_nand2
Xwwl2 qa2 qb0 wwlb2 vdd vss saurel_nand2
Xwwl3 qa3 qb0 wwlb3 vdd vss saurel_nand2
Xwwl4 qa0 qb1 wwlb4 vdd vss saurel_nand2
Xwwl5 qa1 qb1 wwlb5 vdd vss saurel_nand2
Xwwl6 qa2 qb1 wwlb6 vdd vss saurel_nand2
Xwwl7 qa3 qb1 wwlb7 vdd vss saurel_nand2
Xwwl8 qa0 qb2 wwlb8 vdd vss saurel_nand2
Xwwl9 qa1 qb2 wwlb9 vdd vss saurel_nand2
Xwwl10 qa2 qb2 wwlb10 vdd vss saurel_nand2
Xwwl11 qa3 qb2 wwlb11 vdd vss saurel_nand2
Xwwl12 qa0 qb3 wwlb12 vdd vss saurel_nand2
Xwwl13 qa1 qb3 wwlb13 vdd vss saurel_nand2
Xwwl14 qa2 qb3 wwlb14 vdd vss saurel_nand2
Xwwl15 qa3 qb3 wwlb15 vdd vss saurel_nand2
.ends saurel_rowdrv
