saurel sense latch trip point in place, against the trim rule
* the other latches use the precharge cell, which the extracted column no longer brings
.include ../cells/saurel_precharge.spice
* gear integration, because trapezoidal steps of 200 ps resolved the latch the wrong way with RBL 40 mV below REFL.
* trtol=1 holds RBL less REFL at the strobe within 0.5 mV of trapezoidal steps of 20 ps (2 mV at the default)
.options klu method=gear trtol=1
.param vdd=1.8

vdd vdd 0 {vdd}
vss vss 0 0

* clock, rising at 5 and 25 ns, 4.0 ns high
vclk clk_drive 0 pulse(0 {vdd} 4.9n 0.2n 0.2n 3.8n 20n)
rclk clk_drive clk 300

* row 0 written in cycle 0 and read in cycle 1. the data level is set by the search
vwe we_drive 0 pwl(0 0 5.9n 0 6.1n {vdd} 25.9n {vdd} 26.1n 0)
vd d_drive 0 pwl(0 0 5.9n 0 6.1n {vdd})
vre re_drive 0 pwl(0 0 16.9n 0 17.1n {vdd})
rwe we_drive we 300
rd d_drive d 300
rre re_drive re 300
rwa0 vss wa0 300
rwa1 vss wa1 300
rwa2 vss wa2 300
rwa3 vss wa3 300
rra0 vss ra0 300
rra1 vss ra1 300
rra2 vss ra2 300
rra3 vss ra3 300

* trim pins, set by the search
vtrim0 trim0_drive 0 dc 0
vtrim1 trim1_drive 0 dc 0
vtrim2 trim2_drive 0 dc 0
vtrim3 trim3_drive 0 dc 0
vtrim4 trim4_drive 0 dc 0
rtrim0 trim0_drive trim0 300
rtrim1 trim1_drive trim1 300
rtrim2 trim2_drive trim2 300
rtrim3 trim3_drive trim3 300
rtrim4 trim4_drive trim4 300

* the column under test with its periphery
xtiming clk ck ckb rwinb sae preb pre wen wenb vdd vss saurel_timing
xrows ra0 ra1 ra2 ra3 re wa0 wa1 wa2 wa3 we ck ckb rwinb wen wenb
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15
+ vdd vss saurel_rowdrv
xladder trim0 trim1 trim2 trim3 trim4 vref vread vdd vss saurel_ladder
xread vread vrs vdd vss saurel_readsource
xwrite d ck ckb wen wenb wbl vdd vss saurel_wbldrv
xcol wbl rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15
+ preb pre vref sae q vrs vdd vss saurel_column
xload q qn vdd vss saurel_inv
cload q vss 5f

* the other fifteen latches on vref, each on its own reference line, reading a precharged bitline
xother1 vref preb pre sae q1 vdd vss other_latch
xother2 vref preb pre sae q2 vdd vss other_latch
xother3 vref preb pre sae q3 vdd vss other_latch
xother4 vref preb pre sae q4 vdd vss other_latch
xother5 vref preb pre sae q5 vdd vss other_latch
xother6 vref preb pre sae q6 vdd vss other_latch
xother7 vref preb pre sae q7 vdd vss other_latch
xother8 vref preb pre sae q8 vdd vss other_latch
xother9 vref preb pre sae q9 vdd vss other_latch
xother10 vref preb pre sae q10 vdd vss other_latch
xother11 vref preb pre sae q11 vdd vss other_latch
xother12 vref preb pre sae q12 vdd vss other_latch
xother13 vref preb pre sae q13 vdd vss other_latch
xother14 vref preb pre sae q14 vdd vss other_latch
xother15 vref preb pre sae q15 vdd vss other_latch

* the wire of the fifteen drawn columns left out (1.77 fF on each read wordline, 2.27 fF on each write wordline,
* 4.7 fF on sae, 1.77 fF on preb, 1.75 fF on pre, 2.35 fF on vref, 13 fF of wire and junction on vrs, from the
* column's extraction), the top's 10 fF on ck, ckb and wen, and the gates of the cells and write drivers left out:
* 0.7 fF of read gate and 3.7 fF of write gate a cell, 1.5 fF of latch clock gate a driver
cwsae sae vss 70f
cwpreb preb vss 27f
cwpre pre vss 26f
cwvref vref vss 35f
cwvrs vrs vss 195f
cwck ck vss 33f
cwckb ckb vss 33f
cwwen wen vss 33f
cwwenb wenb vss 23f
cwr0 rwl0 vss 37f
cwr1 rwl1 vss 37f
cwr2 rwl2 vss 37f
cwr3 rwl3 vss 37f
cwr4 rwl4 vss 37f
cwr5 rwl5 vss 37f
cwr6 rwl6 vss 37f
cwr7 rwl7 vss 37f
cwr8 rwl8 vss 37f
cwr9 rwl9 vss 37f
cwr10 rwl10 vss 37f
cwr11 rwl11 vss 37f
cwr12 rwl12 vss 37f
cwr13 rwl13 vss 37f
cwr14 rwl14 vss 37f
cwr15 rwl15 vss 37f
cww0 wwlb0 vss 90f
cww1 wwlb1 vss 90f
cww2 wwlb2 vss 90f
cww3 wwlb3 vss 90f
cww4 wwlb4 vss 90f
cww5 wwlb5 vss 90f
cww6 wwlb6 vss 90f
cww7 wwlb7 vss 90f
cww8 wwlb8 vss 90f
cww9 wwlb9 vss 90f
cww10 wwlb10 vss 90f
cww11 wwlb11 vss 90f
cww12 wwlb12 vss 90f
cww13 wwlb13 vss 90f
cww14 wwlb14 vss 90f
cww15 wwlb15 vss 90f

* precharge, sampling switch and latch of a column, with its two lines loaded as in the column.
* the sixteen off read devices on rbl are lumped into 7.6 fF, because as devices they double the run time.
* 0.42 um devices gave 6.1 to 6.2 fF from 0.9 to 1.8 V at tt, scaled here to the 0.55 um drain junctions
.subckt other_latch vref preb pre sae q vdd vss
xpre rbl refl vref preb pre vdd vss saurel_precharge
xsa rbl refl sae q vdd vss saurel_sa
xload q qn vdd vss saurel_inv
cload q vss 5f
xcrefl refl vss sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
cdrain_rbl rbl vss 7.6f
* wiring of the drawn lines, from the column's extraction
cwrbl rbl vss 11.55f
cwrefl refl vss 7f
crbl_refl rbl refl 0.22f
.ends other_latch

.control
let supply = 0
let taps = vector(32)
let one_levels = vector(32)
let zero_levels = vector(32)
let one_refl = vector(32)
let zero_refl = vector(32)
let one_wrong = -1
let one_right = 32
let one_probes = 0
let one_last = 0
let zero_right = -1
let zero_wrong = 32
let zero_probes = 0
let zero_last = 0
let kick = 0
let release = 0
let dip = 0
let race = 1
let failed = 0

* ladder taps
op
let supply = v(vdd)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 19 20 21 22 23 24 25 26 27 28 29 30 31
  let taps[$k] = v(xladder.tap$k)
end
* tap 18 is the ladder's port to the read source
let taps[18] = v(vread)
destroy all
save ck xtiming.late2 xtiming.late3 sae preb q vref xcol.rbl xcol.refl

* one write and read a probe, the one until its boundary is closed, then the zero. each probe starts
* from the operating point at its code, so vref has settled, and alter keeps the mismatch sample.
* a cell is probed first where the rule needs it to read (code 31 for the one, 0 for the zero), then next
* to the code that the rule gives for its latest level, and from its fifth probe on by halving. a probe
* always lies inside the open interval, so each boundary ends between two probed codes
repeat 20
  let cell = -1
  if zero_wrong - zero_right gt 1
    let cell = 0
  end
  if one_right - one_wrong gt 1
    let cell = 1
  end
  if cell ge 0 and failed eq 0
    if cell eq 1
      let guess = 31
      if one_probes gt 0
        let guess = 32 * mean(taps le one_last)
      end
      if one_probes gt 3
        let guess = floor((one_wrong + one_right) / 2)
      end
      let code = max(min(guess, one_right - 1), one_wrong + 1)
      alter @vd[pwl] = [ 0 0 5.9n 0 6.1n $&supply ]
    else
      let guess = 0
      if zero_probes gt 0
        let guess = 32 * mean(taps lt zero_last) - 1
      end
      if zero_probes gt 3
        let guess = floor((zero_right + zero_wrong) / 2)
      end
      let code = max(min(guess, zero_wrong - 1), zero_right + 1)
      alter @vd[pwl] = [ 0 0 5.9n 0 6.1n 0 ]
    end
    let level0 = supply * (code - 2 * floor(code / 2))
    let level1 = supply * (floor(code / 2) - 2 * floor(code / 4))
    let level2 = supply * (floor(code / 4) - 2 * floor(code / 8))
    let level3 = supply * (floor(code / 8) - 2 * floor(code / 16))
    let level4 = supply * (floor(code / 16) - 2 * floor(code / 32))
    alter vtrim0 dc = $&level0
    alter vtrim1 dc = $&level1
    alter vtrim2 dc = $&level2
    alter vtrim3 dc = $&level3
    alter vtrim4 dc = $&level4
    tran 50p 34n 0 200p

    let strobe = 0.1 * supply
    meas tran probe_rbl find v(xcol.rbl) when v(sae)=$&strobe rise=2
    meas tran probe_refl find v(xcol.refl) when v(sae)=$&strobe rise=2
    meas tran probe_q find v(q) at=33n
    meas tran probe_release find v(vref) at=25n
    meas tran probe_strobe when v(sae)=$&strobe rise=2

    * vref against its tap: the peak once the reference lines reconnect after each strobe,
    * and the level at which they are released for the read
    let settled = v(vref)[0]
    let peak = vecmax(abs(v(vref) - settled) * (time gt 9n))
    let kick = max(kick, peak)
    let release = max(release, abs(probe_release - settled))

    * preb must stay high from the read until the strobe. the window gate opens only with ck, late2
    * and late3 all low, so late3 must have risen before late2 falls, twelve stages after ck
    let reading = (time gt 27n) * (time lt probe_strobe)
    let dip = max(dip, vecmax((supply - v(preb)) * reading))
    let half = supply / 2
    meas tran probe_late2_fall when v(xtiming.late2)=$&half fall=2
    meas tran probe_late3_rise when v(xtiming.late3)=$&half rise=2
    let race = min(race, probe_late2_fall - probe_late3_rise)

    if abs(probe_q - supply / 2) lt 0.3 * supply
      echo "trip search: q is not at a rail at code $&code"
      let failed = 1
    end
    let reads_one = probe_q gt supply / 2
    echo "trip search: cell $&cell code $&code reads $&reads_one"
    if cell eq 1
      let one_levels[code] = probe_rbl
      let one_refl[code] = probe_refl
      let one_last = probe_rbl
      let one_probes = one_probes + 1
      if reads_one
        let one_right = code
      else
        let one_wrong = code
      end
      if one_wrong eq 31
        echo "trip search: the one reads wrong at code 31"
        let failed = 1
      end
    else
      let zero_levels[code] = probe_rbl
      let zero_refl[code] = probe_refl
      let zero_last = probe_rbl
      let zero_probes = zero_probes + 1
      if reads_one
        let zero_wrong = code
      else
        let zero_right = code
      end
      if zero_wrong eq 0
        echo "trip search: the zero reads wrong at code 0"
        let failed = 1
      end
    end
    destroy all
  end
end
if one_right - one_wrong gt 1 or zero_wrong - zero_right gt 1
  echo "trip search: a boundary is still open"
  let failed = 1
end

* the one flips at the first code that reads it, the zero at the last code that reads it
if failed eq 0
  let trip_one_code = one_right
  let trip_zero_code = zero_right
  let trip_rbl_one_v = one_levels[one_right]
  let trip_rbl_zero_v = zero_levels[zero_right]
  let trip_refl_one_mv = 1e3 * (one_refl[one_right] - taps[one_right])
  let trip_refl_zero_mv = 1e3 * (zero_refl[zero_right] - taps[zero_right])
  let code_step_mv = 1e3 * (taps[31] - taps[0]) / 31
  let vref_kick_mv = 1e3 * kick
  let vref_release_mv = 1e3 * release
  let preb_dip_v = dip
  let late3_lead_ns = 1e9 * race
  let vref_kick_steps = vref_kick_mv / code_step_mv
  let vref_release_steps = vref_release_mv / code_step_mv
  let trip_probes = one_probes + zero_probes
  print trip_one_code trip_zero_code trip_rbl_one_v trip_rbl_zero_v trip_probes
  print trip_refl_one_mv trip_refl_zero_mv code_step_mv preb_dip_v late3_lead_ns
  print vref_kick_mv vref_release_mv vref_kick_steps vref_release_steps

  * levels for the trim rule, which benches/trip.py applies
  let one_flips = one_wrong ge 0
  let zero_flips = zero_wrong le 31
  print trip_one_code trip_zero_code trip_rbl_one_v trip_rbl_zero_v one_flips zero_flips > trip_levels.txt
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let tap$k = taps[$k]
    print tap$k >> trip_levels.txt
  end
else
  echo "trip search failed"
end
rusage totalcputime
.endc
.end
