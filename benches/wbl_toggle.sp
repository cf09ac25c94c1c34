saurel write bitline toggling during reads, one column with its drivers
.options klu
.param vdd=1.8
* the code that production trim programs on the extracted column, 22 at ss_cold and 18 at sf_hot, as the
* conditions bench found it on the extraction of the generated column at commit 254122d. A deck cannot run that
* search first, because it holds and reads the whole macro at 1.62 V,
* 70 C and 0 C, and benches share no results, while a level run at the corner gives the rule's code at the
* corner's own supply and temperature, not the code that the part reads at. The two codes are told apart by the
* supply alone, so at any other corner give code=N, which reads at code N
.param code=-1
.func trimmed(supply) {code >= 0 ? code : (supply < 1.8 ? 22 : 18)}
.func bit(value, k) {floor(value/2**k) - 2*floor(value/2**(k+1))}

vdd vdd 0 {vdd}
vss vss 0 0

* schedule by rising clock edge (ns)
*   10, 30, 50       one into row 1, zero into row 0 with D low, then a cycle that closes the write
*   to 5050          hold, WBL at the one's complement
*   5050 to 5190     rows 0 and 1 read in turn, row 1 with WBL still low (5070), still high (5110), falling (5150)
*                    and rising (5190)
*   5210 to 5250     one into row 0, zero into row 1, then D high
*   to 10250         hold, WBL at the zero's complement
*   10250 to 10390   rows 0 and 1 read in turn, row 1 with WBL still high (10270), falling (10310), still low
*                    (10350) and rising (10390)
* so Q turns over in every measured read, and WBL moves only in the low phase of a toggling read.
* No measured read is the first after a hold or follows a write, whose wordline closes at the rising edge,
* because either moves REFL less RBL on its own. The zero is written over a one, as in the level runs,
* because a zero written over a zero settles lower and reads with more margin
vs_clk s_clk 0 pwl(0 0 9.9n 0 10.1n {vdd} 13.9n {vdd} 14.1n 0 29.9n 0 30.1n {vdd} 33.9n {vdd} 34.1n 0 49.9n 0 50.1n {vdd}
+ 53.9n {vdd} 54.1n 0 5049.9n 0 5050.1n {vdd} 5053.9n {vdd} 5054.1n 0 5069.9n 0 5070.1n {vdd} 5073.9n {vdd}
+ 5074.1n 0 5089.9n 0 5090.1n {vdd} 5093.9n {vdd} 5094.1n 0 5109.9n 0 5110.1n {vdd} 5113.9n {vdd} 5114.1n 0
+ 5129.9n 0 5130.1n {vdd} 5133.9n {vdd} 5134.1n 0 5149.9n 0 5150.1n {vdd} 5153.9n {vdd} 5154.1n 0 5169.9n 0
+ 5170.1n {vdd} 5173.9n {vdd} 5174.1n 0 5189.9n 0 5190.1n {vdd} 5193.9n {vdd} 5194.1n 0 5209.9n 0 5210.1n {vdd}
+ 5213.9n {vdd} 5214.1n 0 5229.9n 0 5230.1n {vdd} 5233.9n {vdd} 5234.1n 0 5249.9n 0 5250.1n {vdd} 5253.9n {vdd}
+ 5254.1n 0 10249.9n 0 10250.1n {vdd} 10253.9n {vdd} 10254.1n 0 10269.9n 0 10270.1n {vdd} 10273.9n {vdd}
+ 10274.1n 0 10289.9n 0 10290.1n {vdd} 10293.9n {vdd} 10294.1n 0 10309.9n 0 10310.1n {vdd} 10313.9n {vdd}
+ 10314.1n 0 10329.9n 0 10330.1n {vdd} 10333.9n {vdd} 10334.1n 0 10349.9n 0 10350.1n {vdd} 10353.9n {vdd}
+ 10354.1n 0 10369.9n 0 10370.1n {vdd} 10373.9n {vdd} 10374.1n 0 10389.9n 0 10390.1n {vdd} 10393.9n {vdd}
+ 10394.1n 0)
rs_clk s_clk clk 300

* write address and data 1 ns after the rising edge, read address 8 ns before it
vs_we s_we 0 pwl(0 0 11n 0 11.2n {vdd} 51n {vdd} 51.2n 0 5211n 0 5211.2n {vdd} 5251n {vdd} 5251.2n 0)
rs_we s_we we 300
vs_wa0 s_wa0 0 pwl(0 0 11n 0 11.2n {vdd} 31n {vdd} 31.2n 0 5231n 0 5231.2n {vdd})
rs_wa0 s_wa0 wa0 300
rs_wa1 vss wa1 300
rs_wa2 vss wa2 300
rs_wa3 vss wa3 300
vs_d s_d 0 pwl(0 0 11n 0 11.2n {vdd} 31n {vdd} 31.2n 0 5091n 0 5091.2n {vdd} 5151n {vdd} 5151.2n 0 5191n 0
+ 5191.2n {vdd} 5231n {vdd} 5231.2n 0 5251n 0 5251.2n {vdd} 10311n {vdd} 10311.2n 0 10391n 0 10391.2n {vdd})
rs_d s_d d 300
vs_re s_re 0 pwl(0 0 5042n 0 5042.2n {vdd})
rs_re s_re re 300
vs_ra0 s_ra0 0 pwl(0 0 5062n 0 5062.2n {vdd} 5082n {vdd} 5082.2n 0 5102n 0 5102.2n {vdd} 5122n {vdd} 5122.2n 0
+ 5142n 0 5142.2n {vdd} 5162n {vdd} 5162.2n 0 5182n 0 5182.2n {vdd} 5222n {vdd} 5222.2n 0 10262n 0 10262.2n {vdd}
+ 10282n {vdd} 10282.2n 0 10302n 0 10302.2n {vdd} 10322n {vdd} 10322.2n 0 10342n 0 10342.2n {vdd} 10362n {vdd}
+ 10362.2n 0 10382n 0 10382.2n {vdd})
rs_ra0 s_ra0 ra0 300
rs_ra1 vss ra1 300
rs_ra2 vss ra2 300
rs_ra3 vss ra3 300

* static trim pins
vs_trim0 s_trim0 0 {vdd*bit(trimmed(vdd), 0)}
rs_trim0 s_trim0 trim0 300
vs_trim1 s_trim1 0 {vdd*bit(trimmed(vdd), 1)}
rs_trim1 s_trim1 trim1 300
vs_trim2 s_trim2 0 {vdd*bit(trimmed(vdd), 2)}
rs_trim2 s_trim2 trim2 300
vs_trim3 s_trim3 0 {vdd*bit(trimmed(vdd), 3)}
rs_trim3 s_trim3 trim3 300
vs_trim4 s_trim4 0 {vdd*bit(trimmed(vdd), 4)}
rs_trim4 s_trim4 trim4 300

Xtiming clk ck ckb rwinb sae preb pre wen wenb vdd vss saurel_timing
Xrows ra0 ra1 ra2 ra3 re wa0 wa1 wa2 wa3 we ck ckb rwinb wen wenb
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15
+ vdd vss saurel_rowdrv
Xladder trim0 trim1 trim2 trim3 trim4 vref vread vdd vss saurel_ladder
Xread vread vrs vdd vss saurel_readsource
Xwrite d ck ckb wen wenb wbl vdd vss saurel_wbldrv
Xcol wbl rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15
+ preb pre vref sae q vrs vdd vss saurel_column

* loads of the other 15 columns and write drivers, and the wire of the macro top
.include column_loads.spice

* output load
Xload q qn vdd vss saurel_inv
Cload q vss 5f

* step limits: 100 ps from each read's rising edge to its latched output and 25 ps from 0.2 to 4 ns after the
* edge, over the wordline's pulse and the strobe, whose placement moved the shift by 0.27 of a step with 50 ps,
* 400 ps through the rest of every cycle, none through the holds. A gated sine on a spare capacitor holds the
* step through the truncation error without the breakpoints that would cut it tenfold
vpacegate pacegate 0 pwl(0 0 5049n 0 5049.5n 1 5058n 1 5058.5n 0 5069n 0 5069.5n 1 5078n 1 5078.5n 0 5089n 0
+ 5089.5n 1 5098n 1 5098.5n 0 5109n 0 5109.5n 1 5118n 1 5118.5n 0 5129n 0 5129.5n 1 5138n 1 5138.5n 0 5149n 0
+ 5149.5n 1 5158n 1 5158.5n 0 5169n 0 5169.5n 1 5178n 1 5178.5n 0 5189n 0 5189.5n 1 5198n 1 5198.5n 0 5209n 0
+ 5209.5n 1 5218n 1 5218.5n 0 5229n 0 5229.5n 1 5238n 1 5238.5n 0 5249n 0 5249.5n 1 5258n 1 5258.5n 0 10249n 0
+ 10249.5n 1 10258n 1 10258.5n 0 10269n 0 10269.5n 1 10278n 1 10278.5n 0 10289n 0 10289.5n 1 10298n 1 10298.5n 0
+ 10309n 0 10309.5n 1 10318n 1 10318.5n 0 10329n 0 10329.5n 1 10338n 1 10338.5n 0 10349n 0 10349.5n 1 10358n 1
+ 10358.5n 0 10369n 0 10369.5n 1 10378n 1 10378.5n 0 10389n 0 10389.5n 1 10398n 1 10398.5n 0)
bpace pace 0 v = v(pacegate) * sin(9.42478e+09 * time)
cpace pace 0 1p
vfinegate finegate 0 pwl(0 0 5050.2n 0 5050.4n 1 5053.8n 1 5054n 0 5070.2n 0 5070.4n 1 5073.8n 1 5074n 0
+ 5090.2n 0 5090.4n 1 5093.8n 1 5094n 0 5110.2n 0 5110.4n 1 5113.8n 1 5114n 0 5130.2n 0 5130.4n 1 5133.8n 1
+ 5134n 0 5150.2n 0 5150.4n 1 5153.8n 1 5154n 0 5170.2n 0 5170.4n 1 5173.8n 1 5174n 0 5190.2n 0 5190.4n 1
+ 5193.8n 1 5194n 0 5210.2n 0 5210.4n 1 5213.8n 1 5214n 0 5230.2n 0 5230.4n 1 5233.8n 1 5234n 0 5250.2n 0
+ 5250.4n 1 5253.8n 1 5254n 0 10250.2n 0 10250.4n 1 10253.8n 1 10254n 0 10270.2n 0 10270.4n 1 10273.8n 1
+ 10274n 0 10290.2n 0 10290.4n 1 10293.8n 1 10294n 0 10310.2n 0 10310.4n 1 10313.8n 1 10314n 0 10330.2n 0
+ 10330.4n 1 10333.8n 1 10334n 0 10350.2n 0 10350.4n 1 10353.8n 1 10354n 0 10370.2n 0 10370.4n 1 10373.8n 1
+ 10374n 0 10390.2n 0 10390.4n 1 10393.8n 1 10394n 0)
bfine fine 0 v = v(finegate) * sin(3.76991e+10 * time)
cfine fine 0 1p
vcyclegate cyclegate 0 pwl(0 0 7.5n 0 8n 1 71n 1 71.5n 0 5047.5n 0 5048n 1 5271n 1 5271.5n 0 10247.5n 0 10248n 1)
bcycle cycle 0 v = v(cyclegate) * sin(2.35619e+09 * time)
ccycle cycle 0 1p

.tran 20p 10410n 0 100n

.control
save vdd sae q wbl xcol.rbl xcol.refl
run
let supply = v(vdd)[0]
let step = supply/67.5
let low = 0.1*supply
let high = 0.9*supply
let zero_level = 0.2*supply
let one_level = 0.8*supply

* rising edges of the still and toggling reads, in pairs with the same stored value and the same WBL
* level through the read, and WBL's direction in the toggling read
compose still values 5070n 5110n 10270n 10350n
compose toggled values 5190n 5150n 10310n 10390n
compose stored values 1 1 0 0
compose rising values 1 0 0 1

let shift = 0
let wbl_errors = 0
let still_errors = 0
let margin = supply
let lead = 1

let pair = 0
repeat 4
  let sense = 2*stored[pair] - 1
  let index = 0
  repeat 2
    let start = still[pair]
    if index eq 1
      let start = toggled[pair]
    end

    * REFL less RBL at the latch just before SAE rises. a held one still falls fast there, so both reads of a
    * pair are taken at the still read's delay from the rising edge, and the time steps' placement of the
    * strobe does not enter the shift
    meas tran strobe when v(sae)=$&low rise=1 td=$&start
    if index eq 0
      let delay = strobe - start
    end
    let sample = start + delay
    meas tran refl_at find v(xcol.refl) at=$&sample
    meas tran rbl_at find v(xcol.rbl) at=$&sample
    let difference = refl_at - rbl_at
    let margin = min(margin, sense*difference)

    * Q 3 ns after the falling edge, and again at the end of the cycle, after WBL has moved
    let early = start + 7n
    let late = start + 19.5n
    meas tran q_early find v(q) at=$&early
    meas tran q_late find v(q) at=$&late
    let wrong = 0
    if stored[pair] eq 1
      let wrong = (q_early lt one_level) | (q_late lt one_level)
    else
      let wrong = (q_early gt zero_level) | (q_late gt zero_level)
    end
    if index eq 1
      let wbl_errors = wbl_errors + wrong
      let shift = max(shift, abs(difference - held))
    else
      let still_errors = still_errors + wrong
      let held = difference
    end
    let index = index + 1
  end

  * WBL leaving its rail against SAE falling back through 10% of the supply
  let start = toggled[pair]
  meas tran sae_off when v(sae)=$&low fall=1 td=$&start
  if rising[pair] eq 1
    meas tran wbl_moves when v(wbl)=$&low rise=1 td=$&start
  else
    meas tran wbl_moves when v(wbl)=$&high fall=1 td=$&start
  end
  let lead = min(lead, wbl_moves - sae_off)
  let pair = pair + 1
end

let wbl_shift_steps = shift/step
let wbl_shift_mv = 1000*shift
let margin_mv = 1000*margin
let wbl_after_sae_ns = 1e9*lead
print wbl_shift_steps wbl_shift_mv wbl_errors still_errors margin_mv wbl_after_sae_ns
rusage totalcputime
.endc
.end
