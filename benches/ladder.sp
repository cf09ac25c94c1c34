saurel reference ladder, every code
.param vdd=1.8
* codes of the transient, set by the control block
.param first=0 second=31 third=0 fourth=31
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
.func level(code, k) {vdd*bit(code, k)}

vdd vdd 0 {vdd}
xladder trim0 trim1 trim2 trim3 trim4 vref vread vdd 0 saurel_ladder

* static trim pins behind a pad driver's impedance
vtrim0 drive0 0 dc {level(first, 0)} pwl(0 {level(first, 0)} 50n {level(first, 0)} 51n {level(second, 0)} 750n {level(second, 0)} 751n {level(third, 0)} 1450n {level(third, 0)} 1451n {level(fourth, 0)})
vtrim1 drive1 0 dc {level(first, 1)} pwl(0 {level(first, 1)} 50n {level(first, 1)} 51n {level(second, 1)} 750n {level(second, 1)} 751n {level(third, 1)} 1450n {level(third, 1)} 1451n {level(fourth, 1)})
vtrim2 drive2 0 dc {level(first, 2)} pwl(0 {level(first, 2)} 50n {level(first, 2)} 51n {level(second, 2)} 750n {level(second, 2)} 751n {level(third, 2)} 1450n {level(third, 2)} 1451n {level(fourth, 2)})
vtrim3 drive3 0 dc {level(first, 3)} pwl(0 {level(first, 3)} 50n {level(first, 3)} 51n {level(second, 3)} 750n {level(second, 3)} 751n {level(third, 3)} 1450n {level(third, 3)} 1451n {level(fourth, 3)})
vtrim4 drive4 0 dc {level(first, 4)} pwl(0 {level(first, 4)} 50n {level(first, 4)} 51n {level(second, 4)} 750n {level(second, 4)} 751n {level(third, 4)} 1450n {level(third, 4)} 1451n {level(fourth, 4)})
rtrim0 drive0 trim0 300
rtrim1 drive1 trim1 300
rtrim2 drive2 trim2 300
rtrim3 drive3 trim3 300
rtrim4 drive4 trim4 300

* probe current for the thevenin resistance
iprobe 0 vref dc 0

* sixteen reference lines sampled while clk is low (16 ns of every 20 ns)
vsample sample_drive 0 pulse(0 {vdd} 4n 0.2n 0.2n 15.8n 20n)
vsampleb sampleb_drive 0 pulse({vdd} 0 4n 0.2n 0.2n 15.8n 20n)
rsample sample_drive sample 100
rsampleb sampleb_drive sampleb 100
xline1 vref refl1 sample sampleb vdd 0 refline
xline2 vref refl2 sample sampleb vdd 0 refline
xline3 vref refl3 sample sampleb vdd 0 refline
xline4 vref refl4 sample sampleb vdd 0 refline
xline5 vref refl5 sample sampleb vdd 0 refline
xline6 vref refl6 sample sampleb vdd 0 refline
xline7 vref refl7 sample sampleb vdd 0 refline
xline8 vref refl8 sample sampleb vdd 0 refline
xline9 vref refl9 sample sampleb vdd 0 refline
xline10 vref refl10 sample sampleb vdd 0 refline
xline11 vref refl11 sample sampleb vdd 0 refline
xline12 vref refl12 sample sampleb vdd 0 refline
xline13 vref refl13 sample sampleb vdd 0 refline
xline14 vref refl14 sample sampleb vdd 0 refline
xline15 vref refl15 sample sampleb vdd 0 refline
xline16 vref refl16 sample sampleb vdd 0 refline

* sampling gate of the precharge block and a 20 fF line
.subckt refline vref refl on off vdd vss
xn vref on refl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp vref off refl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cline refl vss 20f
.ends refline

.control
save vref vdd vdd#branch

* every code at dc
op
let supply = v(vdd)
set supply = $&supply
let half = $supply/67.5/2
set half = $&half
set previous = 0
set ordered = 1
set current = 0
set thevenin = 0
set worst = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let level0 = $supply*($code - 2*floor($code/2))
  let level1 = $supply*(floor($code/2) - 2*floor($code/4))
  let level2 = $supply*(floor($code/4) - 2*floor($code/8))
  let level3 = $supply*(floor($code/8) - 2*floor($code/16))
  let level4 = $supply*(floor($code/16) - 2*floor($code/32))
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3
  alter vtrim4 dc = $&level4
  alter iprobe dc = 0
  op
  let tap = v(vref)
  let drawn = -i(vdd)
  set now = $&tap
  set tap$code = $now
  if drawn > $current
    set current = $&drawn
  end
  if tap < $previous + $half
    set ordered = 0
  end
  set previous = $now

  alter iprobe dc = 20n
  op
  let resistance = (v(vref) - $now)/20n
  if resistance > $thevenin
    set thevenin = $&resistance
    set worst = $code
    set worsttap = $now
  end
  set resistance = $&resistance
  echo code $code tap $now thevenin $resistance
end

* full-scale rise, fall to the code of highest resistance, rise again
alterparam first = 0
alterparam second = 31
alterparam third = $worst
alterparam fourth = 31
reset
tran 0.1n 2150n 0 1n

* settling to a quarter step
let quarter = ($tap31 - $tap0)/124
let error = abs(v(vref) - $tap31)*(time gt 50n)*(time lt 750n) + abs(v(vref) - $worsttap)*(time gt 750n)*(time lt 1450n) + abs(v(vref) - $tap31)*(time gt 1450n)
let late = time*(error gt quarter)
let settle = 0
let rise = vecmax(late*(time lt 750n)) - 50n
let fall = vecmax(late*(time gt 750n)*(time lt 1450n)) - 750n
let again = vecmax(late*(time gt 1450n)) - 1450n
if rise > settle
  let settle = rise
end
if fall > settle
  let settle = fall
end
if again > settle
  let settle = again
end
let settle_ns = settle*1e9

* sampling ripple, peak to peak, once settled
let window = (time gt 1390n)*(time lt 1450n)
let ripple = vecmax(v(vref)*window) + vecmax(-v(vref)*window - 10*(1 - window))
let window = (time gt 1950n)*(time lt 2150n)
let ripple31 = vecmax(v(vref)*window) + vecmax(-v(vref)*window - 10*(1 - window))
let ripple_worst = 1e3*ripple
let ripple_top = 1e3*ripple31
echo ripple at code $worst $&ripple_worst mV at code 31 $&ripple_top mV

* figures only from a sweep whose taps rise by a step each code
if $ordered = 1
  let current_ua = $current*1e6
  let bottom_pct = 100*$tap0/$supply
  let top_pct = 100*$tap31/$supply
  let thevenin_kohm = $thevenin/1e3
  echo current_ua = $&current_ua
  echo bottom_pct = $&bottom_pct
  echo top_pct = $&top_pct
  echo thevenin_kohm = $&thevenin_kohm
  echo settle_ns = $&settle_ns
else
  echo taps out of order, no figures
end
rusage totalcputime
.endc
.end
