* clock and strobe timing

.include saurel_logic.spice

.subckt saurel_timing clk ck ckb sae preb pre wen wenb vdd vss
* clock buffers for the latches and the read wordline gate
Xin clk clkb vdd vss saurel_inv
Xck clkb ck vdd vss saurel_inv4
Xckb ck ckb vdd vss saurel_inv4

* delay line, long channels so that it slows with the read path at the slow corner
Xd1 ck n1 vdd vss saurel_delayinv
Xd2 n1 n2 vdd vss saurel_delayinv
Xd3 n2 n3 vdd vss saurel_delayinv
Xd4 n3 late1 vdd vss saurel_delayinv
Xd5 late1 n5 vdd vss saurel_delayinv
Xd6 n5 n6 vdd vss saurel_delayinv
Xd7 n6 n7 vdd vss saurel_delayinv
Xd8 n7 n8 vdd vss saurel_delayinv
Xd9 n8 n9 vdd vss saurel_delayinv
Xd10 n9 n10 vdd vss saurel_delayinv
Xd11 n10 n11 vdd vss saurel_delayinv
Xd12 n11 n12 vdd vss saurel_delayinv
Xd13 n12 late2b vdd vss saurel_delayinv
Xd14 late2b n14 vdd vss saurel_delayinv
Xd15 n14 n15 vdd vss saurel_delayinv
Xd16 n15 late3 vdd vss saurel_delayinv

* strobe from late1 falling until late2 falls: 0.6 ns after the clock edge, once the read wordline is down, and 1.3 ns wide at tt
Xsae late1 late2b saen vdd vss saurel_nor2
Xsae1 saen saeb vdd vss saurel_inv
Xsae2 saeb sae vdd vss saurel_inv4

* precharge, reference sampling and write window once the strobe is over, until the clock rises
Xwin ck late3 window vdd vss saurel_nor2
Xpreb window preb vdd vss saurel_inv4
Xpre preb pre vdd vss saurel_inv4
Xwenb window wenb vdd vss saurel_inv
Xwen wenb wen vdd vss saurel_inv4
.ends saurel_timing
