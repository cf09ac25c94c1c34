* loads of the rest of the macro: the other 15 columns and write drivers, and the wire of the macro top, to the fF
* per drawn column, wire from its extraction and gate charge at tt: 3.2 and 0.35 fF on a read wordline, 3.2 and
* 2.0 fF on a write wordline, 3.6 and 9.1 fF on sae, 2.1 and 2.8 fF on preb, 3.2 and 0.6 fF on pre, 2.2 fF of wire
* on vref; per write driver 0.74 fF on each of ck, ckb, wen and wenb, and 20 fF of top wire on ck, ckb and wen
* saurel/modelruns.py scales these to the columns that its runs leave out and takes the top wire as Cck less Cwenb,
* so wenb must carry the write drivers alone
Crwl0 rwl0 vss 53f
Crwl1 rwl1 vss 53f
Crwl2 rwl2 vss 53f
Crwl3 rwl3 vss 53f
Crwl4 rwl4 vss 53f
Crwl5 rwl5 vss 53f
Crwl6 rwl6 vss 53f
Crwl7 rwl7 vss 53f
Crwl8 rwl8 vss 53f
Crwl9 rwl9 vss 53f
Crwl10 rwl10 vss 53f
Crwl11 rwl11 vss 53f
Crwl12 rwl12 vss 53f
Crwl13 rwl13 vss 53f
Crwl14 rwl14 vss 53f
Crwl15 rwl15 vss 53f
Cwwlb0 wwlb0 vss 78f
Cwwlb1 wwlb1 vss 78f
Cwwlb2 wwlb2 vss 78f
Cwwlb3 wwlb3 vss 78f
Cwwlb4 wwlb4 vss 78f
Cwwlb5 wwlb5 vss 78f
Cwwlb6 wwlb6 vss 78f
Cwwlb7 wwlb7 vss 78f
Cwwlb8 wwlb8 vss 78f
Cwwlb9 wwlb9 vss 78f
Cwwlb10 wwlb10 vss 78f
Cwwlb11 wwlb11 vss 78f
Cwwlb12 wwlb12 vss 78f
Cwwlb13 wwlb13 vss 78f
Cwwlb14 wwlb14 vss 78f
Cwwlb15 wwlb15 vss 78f
Csae sae vss 191f
Cpreb preb vss 74f
Cpre pre vss 57f
Cck ck vss 31f
Cckb ckb vss 31f
Cwen wen vss 31f
Cwenb wenb vss 11f
Cvref vref vss 33f
