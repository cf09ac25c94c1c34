* saurel_sa input offset and resolution time

.param vdd=1.8
.param rescm=1.3
* common mode of the trip search, share of vdd
.param cmshare=0.8
.param resolving=0
.param cm={(1-resolving)*cmshare*vdd+resolving*rescm}
.param first=0
.param second=0

vdd vdd 0 {vdd}

* inputs
* the strobes at 0.8 and 10.8 ns see the differential first, the one at 5.8 ns sees second
vrbl rbl_source 0 pulse({cm+first/2} {cm+second/2} 4n 0.2n 0.2n 4.8n 10n)
vrefl refl_source 0 pulse({cm-first/2} {cm-second/2} 4n 0.2n 0.2n 4.8n 10n)
rrbl rbl_source rbl 500
rrefl refl_source refl 500
crbl rbl 0 20f
crefl refl 0 20f

* strobe, 1.2 ns wide through a two-stage driver
vstrobe strobe 0 pulse(0 {vdd} 0.8n 0.1n 0.1n 1.2n 5n)
xdrive1 saeb strobe vdd vdd 0 inverter
xdrive2 sae saeb vdd vdd 0 driver

xsa rbl refl sae q vdd 0 saurel_sa

* load
xload qb q vdd vdd 0 inverter
cload q 0 10f

.subckt inverter y a vdd vpb vnb
xn y a vnb vnb sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp y a vpb vpb sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends

.subckt driver y a vdd vpb vnb
xn y a vnb vnb sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 y a vpb vpb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 y a vpb vpb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.control
save q sae vdd
let low = -0.1
let high = 0.1
let probe = 0
let decision = 0
let failed = 0
let step = 0

* trip point search, one strobe a probe (rbl minus refl, in V)
* the first two probes check that the ends of the range decide opposite ways
* q must end near a rail, 1 when rbl is read below refl
repeat 14
  if failed eq 0
    if step eq 0
      let probe = low
    end
    if step eq 1
      let probe = high
    end
    if step gt 1
      let probe = (low + high) / 2
    end
    alterparam first = $&probe
    alterparam second = $&probe
    reset
    tran 10p 3.8n 0 20p
    let level = v(q)[length(v(q)) - 1]
    let supply = v(vdd)[length(v(vdd)) - 1]
    let decision = -1
    if level gt 0.9 * supply
      let decision = 1
    end
    if level lt 0.1 * supply
      let decision = 0
    end
    if decision lt 0
      echo "offset search: q at $&level V after the strobe at $&probe V"
      let failed = 1
    end
    if step eq 0 and decision eq 0
      echo "offset search: q is 0 with rbl $&low V from refl"
      let failed = 1
    end
    if step eq 1 and decision eq 1
      echo "offset search: q is 1 with rbl $&high V from refl"
      let failed = 1
    end
    if step gt 1 and decision eq 1
      let low = probe
    end
    if step gt 1 and decision eq 0
      let high = probe
    end
    let step = step + 1
    destroy all
  end
end

if failed eq 0
  let offset_mv = 1000 * (low + high) / 2
  print offset_mv
else
  echo "offset search failed"
end

* resolution at rescm, 20 mV either side of the trip point
* strobes 2 and 3 must move q up and down again, or no figure is printed
if failed eq 0
  let first_level = (low + high) / 2 + 0.02
  let second_level = (low + high) / 2 - 0.02
  alterparam resolving = 1
  alterparam first = $&first_level
  alterparam second = $&second_level
  reset
  tran 10p 14n 0 20p
  let half = v(vdd)[0] / 2
  let rise_delay = -1
  let fall_delay = -1
  meas tran rise_delay trig v(sae) val=$&half rise=2 targ v(q) val=$&half rise=last
  meas tran fall_delay trig v(sae) val=$&half rise=3 targ v(q) val=$&half fall=last
  let resolution_rise_ns = 1e9 * rise_delay
  let resolution_fall_ns = 1e9 * fall_delay
  if rise_delay gt 0 and fall_delay gt 0
    print resolution_rise_ns resolution_fall_ns
  else
    echo "resolution: q did not follow the strobes"
  end
end

rusage totalcputime
.endc

.end
