saurel read access, one column with its drivers
.options klu
.param vdd=1.8
* code 22 is the code that production trim programs at ss on the extracted column (conditions bench), the
* only process of its rows
.param code=22
.func bit(value, k) {floor(value/2**k) - 2*floor(value/2**(k+1))}

vdd vdd 0 {vdd}
vss vss 0 0

* clock, 4.0 ns high at half swing, rising at 10, 30, 50, 70 and 90 ns
vs_clk s_clk 0 pulse(0 {vdd} 9.9n 0.2n 0.2n 3.8n 20n)
rs_clk s_clk clk 300

* one into row 1, then zero into row 2, in the first two cycles
vs_we s_we 0 pwl(0 0 11n 0 11.2n {vdd} 51n {vdd} 51.2n 0)
rs_we s_we we 300
vs_wa0 s_wa0 0 pwl(0 0 11n 0 11.2n {vdd} 31n {vdd} 31.2n 0)
rs_wa0 s_wa0 wa0 300
vs_wa1 s_wa1 0 pwl(0 0 31n 0 31.2n {vdd} 51n {vdd} 51.2n 0)
rs_wa1 s_wa1 wa1 300
vs_wa2 s_wa2 0 0
rs_wa2 s_wa2 wa2 300
vs_wa3 s_wa3 0 0
rs_wa3 s_wa3 wa3 300
vs_d s_d 0 pwl(0 0 11n 0 11.2n {vdd} 31n {vdd} 31.2n 0)
rs_d s_d d 300

* reads of row 2, row 1 and row 2, so that each measured read turns q over
vs_re s_re 0 pwl(0 0 42n 0 42.2n {vdd})
rs_re s_re re 300
vs_ra0 s_ra0 0 pwl(0 0 62n 0 62.2n {vdd} 82n {vdd} 82.2n 0)
rs_ra0 s_ra0 ra0 300
vs_ra1 s_ra1 0 pwl(0 0 42n 0 42.2n {vdd} 62n {vdd} 62.2n 0 82n 0 82.2n {vdd})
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

.tran 20p 100n 0 50p

.control
save clk q sae rwl1 rwl2 wwlb1 wwlb2 wbl vref xcol.rbl xcol.refl vdd
run
write access.raw
let half = 0.5*v(vdd)[0]
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]

* the one in row 1, read at 70 ns over a zero in q
meas tran clk_one trig v(clk) val=$&half rise=1 td=65n targ v(rwl1) val=$&half rise=1 td=65n
meas tran sae_one trig v(rwl1) val=$&half rise=1 td=65n targ v(sae) val=$&half rise=1 td=65n
meas tran high_one trig v(rwl1) val=$&half rise=1 td=65n targ v(rwl1) val=$&half fall=1 td=65n
meas tran access_one trig v(rwl1) val=$&half rise=1 td=65n targ v(q) val=$&half rise=1 td=65n
meas tran settle_one trig v(rwl1) val=$&half rise=1 td=65n targ v(q) val=$&high rise=1 td=65n
meas tran rbl_one find v(xcol.rbl) when v(sae)=$&low rise=1 td=65n
meas tran refl_one find v(xcol.refl) when v(sae)=$&low rise=1 td=65n
meas tran before_one find v(q) at=70n
meas tran after_one find v(q) at=89.5n

* the zero in row 2, read at 90 ns over that one
meas tran clk_zero trig v(clk) val=$&half rise=1 td=85n targ v(rwl2) val=$&half rise=1 td=85n
meas tran sae_zero trig v(rwl2) val=$&half rise=1 td=85n targ v(sae) val=$&half rise=1 td=85n
meas tran high_zero trig v(rwl2) val=$&half rise=1 td=85n targ v(rwl2) val=$&half fall=1 td=85n
meas tran access_zero trig v(rwl2) val=$&half rise=1 td=85n targ v(q) val=$&half fall=1 td=85n
meas tran settle_zero trig v(rwl2) val=$&half rise=1 td=85n targ v(q) val=$&low fall=1 td=85n
meas tran rbl_zero find v(xcol.rbl) when v(sae)=$&low rise=1 td=85n
meas tran refl_zero find v(xcol.refl) when v(sae)=$&low rise=1 td=85n
meas tran before_zero find v(q) at=90n
meas tran after_zero find v(q) at=99.5n

* q must turn over in both reads and hold its new value to the end of the cycle
let turned = (before_one lt low) & (after_one gt high) & (before_zero gt high) & (after_zero lt low) & (settle_one gt 0) & (settle_zero gt 0)
if turned
  let access_ns = 1e9*access_one
  let rwl_high_ns = 1e9*high_one
  if access_zero gt access_one
    let access_ns = 1e9*access_zero
    let rwl_high_ns = 1e9*high_zero
  end
  let sae_to_q_ns = access_ns - 1e9*sae_one
  if access_zero gt access_one
    let sae_to_q_ns = access_ns - 1e9*sae_zero
  end
  let clk_to_rwl_ns = 1e9*clk_one
  if clk_zero gt clk_one
    let clk_to_rwl_ns = 1e9*clk_zero
  end
  let rwl_to_sae_ns = 1e9*sae_one
  if sae_zero gt sae_one
    let rwl_to_sae_ns = 1e9*sae_zero
  end
  let access_one_ns = 1e9*access_one
  let access_zero_ns = 1e9*access_zero
  let rbl_one_v = rbl_one
  let rbl_zero_v = rbl_zero
  let refl_v = 0.5*(refl_one + refl_zero)
  print access_ns access_one_ns access_zero_ns clk_to_rwl_ns rwl_to_sae_ns rwl_high_ns sae_to_q_ns
  print rbl_one_v rbl_zero_v refl_v
else
  echo "access: q did not turn over and hold in both reads"
end
rusage totalcputime
.endc
.end
