* stand-ins for the ladder and a linear read source: tap 17 at two thirds of the supply, vrs resting at a quarter
* of the tap and the sink's gate x at 0.6 of it. vrs takes 100 uS towards its rest and gives 200 uS of x's rise,
* and x takes 50 uS of vrs's rise and 100 uS towards its own rest. 100 fF on vrs, 50 fF on x, and 200 Ohm to
* 10 pF of decoupling
.subckt saurel_ladder trim0 trim1 trim2 trim3 trim4 vref tap17 vdd vss
rtop vdd tap17 1k
rbottom tap17 vss 2k
rvref tap17 vref 1k
.ends saurel_ladder

.subckt saurel_readsource vread vrs vdd vss
bfollow vss vrs i = 100u*(0.25*v(vread) - v(vrs)) - 200u*(v(x) - 0.6*v(vread))
bsink vss x i = 50u*(v(vrs) - 0.25*v(vread)) - 100u*(v(x) - 0.6*v(vread))
cvrs vrs vss 100f
cx x vss 50f
rzero vrs decap 200
cdecap decap vss 10p
.ends saurel_readsource
