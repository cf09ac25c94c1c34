# front-end rules of the kit's design rules that signoff's deck leaves out
# run as: klayout -b -rd input=GDS -rd report=LYRDB -r layout/extra_rules.drc

source($input, $top_cell)
report("saurel extra rules", $report)
deep
threads(1)

nwell = input(64, 20)
tap = input(65, 44)
psdm = input(94, 20)
uhvi = input(75, 20)

# periphery rules, diff/tap
tap.not(uhvi).and(psdm).separation(nwell, 0.13, euclidian).output("difftap.11", "min. space of a P+ tap to n-well: 0.13 um")
