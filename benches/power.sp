saurel supply power, one full-row write and one read every cycle
.include ../cells/saurel_macro.spice
* gear integration, because the trapezoidal rule rings on the supply current through every write window
.options klu method=gear
.param vdd=1.8

vdd vdd 0 {vdd}
vss vss 0 0

* clock rising at 10, 30, 50 ns and on
vs_clk s_clk 0 pulse(0 {vdd} 9.9n 0.2n 0.2n 3.8n 20n)
rs_clk s_clk clk 300

* row 0 takes ones in the first cycle and is read in every cycle
vs_re s_re 0 {vdd}
rs_re s_re re 300
vs_we s_we 0 {vdd}
rs_we s_we we 300
vs_ra0 s_ra0 0 0
rs_ra0 s_ra0 ra0 300
vs_ra1 s_ra1 0 0
rs_ra1 s_ra1 ra1 300
vs_ra2 s_ra2 0 0
rs_ra2 s_ra2 ra2 300
vs_ra3 s_ra3 0 0
rs_ra3 s_ra3 ra3 300

* row 1 is written from the second cycle on, with every data bit turning over each cycle
vs_wa0 s_wa0 0 pwl(0 0 31n 0 31.2n {vdd})
rs_wa0 s_wa0 wa0 300
vs_wa1 s_wa1 0 0
rs_wa1 s_wa1 wa1 300
vs_wa2 s_wa2 0 0
rs_wa2 s_wa2 wa2 300
vs_wa3 s_wa3 0 0
rs_wa3 s_wa3 wa3 300
vs_d s_d 0 pulse({vdd} 0 31n 0.2n 0.2n 19.8n 40n)
rs_d0 s_d d0 300
rs_d1 s_d d1 300
rs_d2 s_d d2 300
rs_d3 s_d d3 300
rs_d4 s_d d4 300
rs_d5 s_d d5 300
rs_d6 s_d d6 300
rs_d7 s_d d7 300
rs_d8 s_d d8 300
rs_d9 s_d d9 300
rs_d10 s_d d10 300
rs_d11 s_d d11 300
rs_d12 s_d d12 300
rs_d13 s_d d13 300
rs_d14 s_d d14 300
rs_d15 s_d d15 300

* trim code 16
vs_trim0 s_trim0 0 0
rs_trim0 s_trim0 trim0 300
vs_trim1 s_trim1 0 0
rs_trim1 s_trim1 trim1 300
vs_trim2 s_trim2 0 0
rs_trim2 s_trim2 trim2 300
vs_trim3 s_trim3 0 0
rs_trim3 s_trim3 trim3 300
vs_trim4 s_trim4 0 {vdd}
rs_trim4 s_trim4 trim4 300

Xmacro clk wa0 wa1 wa2 wa3 we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ra0 ra1 ra2 ra3 re q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 trim0 trim1 trim2 trim3 trim4 vdd vss saurel_macro

* output loads, on a supply of their own so that the next stage stays out of the figure
vload vload 0 {vdd}
Xload0 q0 qn0 vload vss saurel_inv
Cload0 q0 vss 5f
Xload1 q1 qn1 vload vss saurel_inv
Cload1 q1 vss 5f
Xload2 q2 qn2 vload vss saurel_inv
Cload2 q2 vss 5f
Xload3 q3 qn3 vload vss saurel_inv
Cload3 q3 vss 5f
Xload4 q4 qn4 vload vss saurel_inv
Cload4 q4 vss 5f
Xload5 q5 qn5 vload vss saurel_inv
Cload5 q5 vss 5f
Xload6 q6 qn6 vload vss saurel_inv
Cload6 q6 vss 5f
Xload7 q7 qn7 vload vss saurel_inv
Cload7 q7 vss 5f
Xload8 q8 qn8 vload vss saurel_inv
Cload8 q8 vss 5f
Xload9 q9 qn9 vload vss saurel_inv
Cload9 q9 vss 5f
Xload10 q10 qn10 vload vss saurel_inv
Cload10 q10 vss 5f
Xload11 q11 qn11 vload vss saurel_inv
Cload11 q11 vss 5f
Xload12 q12 qn12 vload vss saurel_inv
Cload12 q12 vss 5f
Xload13 q13 qn13 vload vss saurel_inv
Cload13 q13 vss 5f
Xload14 q14 qn14 vload vss saurel_inv
Cload14 q14 vss 5f
Xload15 q15 qn15 vload vss saurel_inv
Cload15 q15 vss 5f

.tran 20p 88n 0 100p

.control
save vdd i(vdd) q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
run

* every read must return ones
let lowest = v(q0)
foreach column 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let lowest = lowest*(lowest le v(q$column)) + v(q$column)*(lowest gt v(q$column))
end
meas tran first find lowest at=68n
meas tran second find lowest at=87.9n
let ones = (first gt 0.9*v(vdd)[0]) & (second gt 0.9*v(vdd)[0])

* two whole cycles after two of settling, one writing ones and one writing zeros
* the supply current alone, so the figure is the same on the extracted column
meas tran supply avg i(vdd) from=48n to=88n

if ones
  let supply_volts = v(vdd)[0]
  let power_mw = -1e3*supply_volts*supply
  print power_mw
else
  echo "power: a read of the row of ones returned a zero"
end
rusage totalcputime
.endc
.end
