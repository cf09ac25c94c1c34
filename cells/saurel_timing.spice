* clock and strobe timing

.include saurel_logic.spice

.subckt saurel_timing clk ck ckb rwinb sae preb pre wen wenb vdd vss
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
Xd12 n11 late2 vdd vss saurel_delayinv
Xd13 late2 late2b vdd vss saurel_delayinv
Xd14 late2b n14 vdd vss saurel_delayinv
Xd15 n14 n15 vdd vss saurel_delayinv
Xd16 n15 n16 vdd vss saurel_delayinv
* six stages more, so that the reference lines reconnect only after the latch reset has given back the
* charge that the strobe drew from them
Xd17 n16 n17 vdd vss saurel_delayinv
Xd18 n17 n18 vdd vss saurel_delayinv
Xd19 n18 n19 vdd vss saurel_delayinv
Xd20 n19 n20 vdd vss saurel_delayinv
Xd21 n20 n21 vdd vss saurel_delayinv
Xd22 n21 late3 vdd vss saurel_delayinv

* read wordline window, from the rising clock edge to 7 stages after it, so the wordline is down and rbl
* frozen when the strobe comes. a nand2 in place of the clock inverter keeps the wordline's rise as early.
* the wordline's fall passes three more gates and the wordline itself, so it leads the strobe by four
* stages: two left the extracted macro's wordline at half swing as sae rose at ss, 1.98 V
Xrwin ck n7 rwinb vdd vss saurel_nand2

* strobe from 11 to 20 stages after the rising clock edge, four stages after the wordline's window closes.
* the stages slow with the cells at low supply and at the slow corner, so sae fires before the clock falls
* where the high time covers 11 stages
Xsae n11 n20 saen vdd vss saurel_nor2
* sae drives 16 latch tails and their drawn line. Three drivers give it an edge of about 0.4 ns at ss_cold,
* so the tails turn on together soon after the read wordline is down
Xsae1 saen saeb vdd vss saurel_inv4
Xsae2 saeb sae vdd vss saurel_inv4
Xsae3 saeb sae vdd vss saurel_inv4
Xsae4 saeb sae vdd vss saurel_inv4

* precharge, reference sampling and write window once the strobe and the latch reset are over, until the
* clock rises. late3 lags ck by 22 stages, longer than a 3.75 ns high time at ss_cold, so late2 (12 stages)
* keeps the window shut after the falling edge until late3 has risen
Xwin ck late2 late3 window vdd vss saurel_nor3
Xpreb window preb vdd vss saurel_inv4
Xpre preb pre vdd vss saurel_inv4
Xwenb window wenb vdd vss saurel_inv
Xwen wenb wen vdd vss saurel_inv4
.ends saurel_timing
