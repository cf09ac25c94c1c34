* stand-in for the gain cell with a known read current: 1 uA/V^2 times sn above vrs and rwl, and 1 nS from rbl,
* drawn from rbl into vrs. sn is floating on 1 pF, and 0.25 pF from rwl lifts it by a fifth of rwl's rise
.subckt saurel_bitcell wbl wwlb rbl rwl sn vrs vdd vss
bread rbl vrs i = 1e-6*v(sn, vrs)*v(rwl, vss) + 1e-9*v(rbl, vss)
csn sn vss 1p
cboost rwl sn 0.25p
rsn sn vss 1t
rwbl wbl vss 1g
.ends saurel_bitcell
