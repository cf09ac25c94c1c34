saurel read source, level and stability of its follower
.options klu
.param vdd=1.8

vdd vdd 0 {vdd}
vss vss 0 0

* the ladder's tap 18 through its own resistance, with a small signal for the closed-loop response
Xladder vss vss vss vss vss vref vtap vdd vss saurel_ladder
Xread vread vrs vdd vss saurel_readsource

* the array on vrs: 256 storage-device sources and the wiring of 16 columns, estimated
Cjunction vrs vss 60f
Cwire vrs vss 120f

* sixteen one-reads at once: each bitline of about 30 fF falls from 1.98 V to the read source within 2 ns
* at the fast corner, 0.7 pC in all
iread vss vrs pwl(0 0 20n 0 20.1n 352u 22n 352u 22.1n 0)
vprobe vread vtap dc 0 ac 1

.control
save vrs vread vdd
op
let vrs_v = v(vrs)
let vrs_share = v(vrs)/v(vdd)
print vrs_v vrs_share
ac dec 40 1k 10g
let gain = db(v(vrs)/v(vread))
meas ac gain_dc find gain at=1k
meas ac gain_max max gain
let peaking_db = gain_max - gain_dc
print peaking_db
tran 10p 60n
meas tran rest find v(vrs) at=19.9n
meas tran top max v(vrs) from=20n to=30n
meas tran bottom min v(vrs) from=22n to=60n
* the next read comes 18 ns after the last
meas tran late find v(vrs) at=40n
let bump_mv = 1000*(top - rest)
let undershoot_mv = 1000*(rest - bottom)
let recovered_mv = 1000*abs(late - rest)
print bump_mv undershoot_mv recovered_mv
rusage totalcputime
.endc
.end
