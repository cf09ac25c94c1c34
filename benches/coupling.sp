saurel reference line coupling, one column with its drivers
.include ../cells/saurel_timing.spice
.include ../cells/saurel_rowdrv.spice
.include ../cells/saurel_wbldrv.spice
.include ../cells/saurel_ladder.spice
.include ../cells/saurel_readsource.spice
.options klu
.param vdd=1.8
.param code=16
.func bit(value, k) {floor(value/2**k) - 2*floor(value/2**(k+1))}

vdd vdd 0 {vdd}
vss vss 0 0

* clock, 4.0 ns high at half swing, rising at 10 and 30 ns
vs_clk s_clk 0 pulse(0 {vdd} 9.9n 0.2n 0.2n 3.8n 20n)
rs_clk s_clk clk 300

* a one into row 1 in the first cycle, read back in the second
vs_we s_we 0 pwl(0 0 11n 0 11.2n {vdd} 31n {vdd} 31.2n 0)
rs_we s_we we 300
vs_wa0 s_wa0 0 pwl(0 0 11n 0 11.2n {vdd})
rs_wa0 s_wa0 wa0 300
vs_wa1 s_wa1 0 0
rs_wa1 s_wa1 wa1 300
vs_wa2 s_wa2 0 0
rs_wa2 s_wa2 wa2 300
vs_wa3 s_wa3 0 0
rs_wa3 s_wa3 wa3 300
vs_d s_d 0 pwl(0 0 11n 0 11.2n {vdd})
rs_d s_d d 300
vs_re s_re 0 pwl(0 0 22n 0 22.2n {vdd})
rs_re s_re re 300
vs_ra0 s_ra0 0 pwl(0 0 22n 0 22.2n {vdd})
rs_ra0 s_ra0 ra0 300
vs_ra1 s_ra1 0 0
rs_ra1 s_ra1 ra1 300
vs_ra2 s_ra2 0 0
rs_ra2 s_ra2 ra2 300
vs_ra3 s_ra3 0 0
rs_ra3 s_ra3 ra3 300

* static trim pins
vs_trim0 s_trim0 0 {vdd*bit(code, 0)}
rs_trim0 s_trim0 trim0 300
vs_trim1 s_trim1 0 {vdd*bit(code, 1)}
rs_trim1 s_trim1 trim1 300
vs_trim2 s_trim2 0 {vdd*bit(code, 2)}
rs_trim2 s_trim2 trim2 300
vs_trim3 s_trim3 0 {vdd*bit(code, 3)}
rs_trim3 s_trim3 trim3 300
vs_trim4 s_trim4 0 {vdd*bit(code, 4)}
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

.tran 20p 36n 0 50p

.control
save rwl1 sae xcol.rbl xcol.refl vdd
run
let high = 0.98*v(vdd)[0]
let step = v(vdd)[0]/67.5

* window while rwl1 is flat at its high level and before the strobe, so that only rbl moves refl.
* A 98% threshold keeps the end of the word line's edge out of it, and 2% of the supply on sae the latch's kick
let quiet = 0.02*v(vdd)[0]
meas tran t_start when v(rwl1)=$&high rise=1 td=25n
meas tran t_fall when v(rwl1)=$&high fall=1 td=25n
meas tran t_strobe when v(sae)=$&quiet rise=1 td=25n
let t_stop = t_fall
if t_strobe lt t_fall
  let t_stop = t_strobe
end
meas tran refl_start find v(xcol.refl) at=t_start
meas tran refl_stop find v(xcol.refl) at=t_stop
meas tran rbl_start find v(xcol.rbl) at=t_start
meas tran rbl_stop find v(xcol.rbl) at=t_stop
let rbl_swing_v = rbl_start - rbl_stop
let refl_change_mv = 1000*abs(refl_stop - refl_start)
let refl_step_steps = abs(refl_stop - refl_start)/step
print rbl_swing_v refl_change_mv refl_step_steps
rusage totalcputime
.endc
.end
