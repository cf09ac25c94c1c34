* stand-in for the gain cell with a known read current: 1 uA/V^2 times sn and rwl, and 1 nS from rbl.
* sn is floating on 1 pF, and 0.25 pF from rwl lifts it by a fifth of rwl's rise
.subckt saurel_bitcell wbl wwlb rbl rwl sn vdd vss
bread rbl vss i = 1e-6*v(sn, vss)*v(rwl, vss) + 1e-9*v(rbl, vss)
csn sn vss 1p
cboost rwl sn 0.25p
rsn sn vss 1t
rwbl wbl vss 1g
.ends saurel_bitcell
