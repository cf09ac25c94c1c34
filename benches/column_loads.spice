* loads of the rest of the macro: the other 15 columns and write drivers, and the wire of the macro top, to the fF
* per drawn column, wire from its extraction and gate or junction charge at tt: 1.77 and 0.35 fF on a read wordline,
* 2.27 and 2.0 fF on a write wordline, 4.7 and 9.1 fF on sae, 1.77 and 2.8 fF on preb, 1.75 and 0.6 fF on pre, 2.35 fF
* of wire on vref, 7.8 and 5.3 fF on vrs; per write driver 0.74 fF on each of ck, ckb, wen and wenb, and 10 fF of top
* wire on ck, ckb and wen along the 104 um of sixteen 6.5 um columns
* saurel/modelruns.py takes the top wire as Cck less Cwenb, so wenb must carry the write drivers alone, and the load
* on vrs for its read source runs
Crwl0 rwl0 vss 32f
Crwl1 rwl1 vss 32f
Crwl2 rwl2 vss 32f
Crwl3 rwl3 vss 32f
Crwl4 rwl4 vss 32f
Crwl5 rwl5 vss 32f
Crwl6 rwl6 vss 32f
Crwl7 rwl7 vss 32f
Crwl8 rwl8 vss 32f
Crwl9 rwl9 vss 32f
Crwl10 rwl10 vss 32f
Crwl11 rwl11 vss 32f
Crwl12 rwl12 vss 32f
Crwl13 rwl13 vss 32f
Crwl14 rwl14 vss 32f
Crwl15 rwl15 vss 32f
Cwwlb0 wwlb0 vss 64f
Cwwlb1 wwlb1 vss 64f
Cwwlb2 wwlb2 vss 64f
Cwwlb3 wwlb3 vss 64f
Cwwlb4 wwlb4 vss 64f
Cwwlb5 wwlb5 vss 64f
Cwwlb6 wwlb6 vss 64f
Cwwlb7 wwlb7 vss 64f
Cwwlb8 wwlb8 vss 64f
Cwwlb9 wwlb9 vss 64f
Cwwlb10 wwlb10 vss 64f
Cwwlb11 wwlb11 vss 64f
Cwwlb12 wwlb12 vss 64f
Cwwlb13 wwlb13 vss 64f
Cwwlb14 wwlb14 vss 64f
Cwwlb15 wwlb15 vss 64f
Csae sae vss 207f
Cpreb preb vss 69f
Cpre pre vss 35f
Cck ck vss 21f
Cckb ckb vss 21f
Cwen wen vss 21f
Cwenb wenb vss 11f
Cvref vref vss 35f
Cvrs vrs vss 197f
