* stand-ins for the ladder and the read source: tap 17 at two thirds of the supply, and vrs an ideal quarter of it
.subckt saurel_ladder trim0 trim1 trim2 trim3 trim4 vref tap17 vdd vss
rtop vdd tap17 1k
rbottom tap17 vss 2k
rvref tap17 vref 1k
.ends saurel_ladder

.subckt saurel_readsource vread vrs vdd vss
evrs vrs vss vread vss 0.25
.ends saurel_readsource
