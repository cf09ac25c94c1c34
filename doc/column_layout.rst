Column layout
=============

The column ``saurel_column`` is drawn by ``layout/saurel_column.tcl``, and ``make layout`` writes
``build/layout/saurel_column.gds``. The transistors are painted in Magic rather than generated, so that
diffusions can be shared and gate contacts placed where the wiring needs them. Only REFL's MIM capacitor
comes from the kit's generator. ``signoff/saurel_column.toml`` holds the column to DRC (the kit's KLayout
deck and Magic's full rules), LVS against ``cells/saurel_column.spice``, extraction and the reference line's
coupling row. ``layout/plot_column.py`` draws ``doc/column_layout.png`` from the GDS.

.. image:: column_layout.png
   :height: 600

Floorplan
---------

The column is 6.5 um wide. The 16 gain cells are stacked from the bottom at a pitch of 1.655 um, in pairs
mirrored about their word lines, so that neighbouring pairs share a substrate tap strip on every even cell
boundary. The write pfets of all cells lie in one n-well band along the left of the array, which is tapped by
a full-width n-tap above the array and by an n-tap in the precharge well below it. The strips carry substrate
taps only, because a well tap beside them leaves implant slivers at the well's edge (note "Implant slivers at
the edge of the cells' n-well").

In each cell the write pfet (0.42/1) sits in the well with WBL's contact on its left and the storage node on
its right. The storage and read nfets share one diffusion to the right of the well, in the order vrs, storage
gate, read node, read gate, RBL. The read node has no contact. The storage node runs in li from the write
pfet's drain to the storage gate's contact and carries its label on a metal1 pad. The read and write word
lines are metal1 lines across the full width, with the gate contacts of their cell under them. RBL, WBL and
vrs reach their metal2 tracks through stacked contacts, and vrs meets its line at the top of the column.

REFL's capacitor sits over cells 0 to 2, where only metal1 and metal2 are drawn, and takes no area of its
own. Its bottom plate is on vss and shields the array's tracks from the top plate, which comes down in metal4
to REFL in the precharge rows. Other metal3 keeps 1.2 um from the bottom plate and 1.34 um from the top plate
(note "REFL's capacitor and the metal3 keep-out").

Below the array are the precharge pfet row (REFL's sampling pfet, RBL's dummy pfet and the precharge pfet)
and the nfet row (REFL's sampling nfet and RBL's dummy), with the lines preb, pre and vref across the width.
REFL's devices are left of the shield on the axis (x = 3.25 um) and RBL's right of it, and a vss strip in
li and metal1 lies between the two lines' drains.

The input pair follows in two rows, ABBA over BAAB, each row three diffusions: a dummy and an outer unit,
the two inner units, an outer unit and a dummy. No A gate has a B gate beside it. The dummies are held off on
vss with both sides on the drain beside them, dr at both ends of the upper row and df at both ends of the
lower one, and ``cells/saurel_sa.spice`` lists them. Every gate of the upper row is contacted above it and
every gate of the lower row below it, and the two inner gates of a row share one contact on a poly bar. The
sources and drains come out into the channel between the rows, where the tail's columns pass straight from
row to row and the tracks from the top are dr, df, tail, dr and df. Above the upper row REFL's track takes
the inner gates and RBL's track beyond a vss track takes the outer ones. Below the lower row the roles are
exchanged, so RBL and REFL see the same wiring. Where REFL crosses RBL's upper track, RBL drops to li under a
vss patch.

The latch below is mirror-symmetric about the axis. Under a vdd rail follow the reset pfets on the sae line,
a vss rail, the cross-coupled nfets with the tail switch (two fingers of 1.5 um) between them, and the
cross-coupled pfets. The nfets are drawn upside down, so that the dummies' gates face the vss rail and the
devices' gates face the pfets, and one metal1 strap joins each nfet's gate to the pfet's below it. Each side's
drain runs in metal1 from the nfet to the pfet, and the two sides cross to the opposite straps in metal2.
The cross-coupled devices' dummies are held off with both sides on the node beside them, and the pfets' vdd
side dummies are fully shorted. The tail comes from the pair on two risers, which meet below the vdd rail and
go on down the axis, and sae reaches the tail's gates on two metal2 lines either side of it.

The output stage closes the column. On each side the inverter pfet and the pull-up share a diffusion and a
gate contact on the side's drain line, with the output latch's pfets between the two sides. Below a channel
of metal1 tracks (vdd, reset, set, q, qb, vss) follow the inverter nfets and the output latch's nfets, and a
vss rail. A metal3 vdd trunk near the left edge and a metal3 vss trunk near the right edge join the rails.

Vertical tracks, metal2 unless stated:

.. list-table::
   :header-rows: 1

   * - Track
     - Centre (um)
     - Length
   * - WBL
     - 0.44
     - array
   * - vdd (cells' well taps)
     - 1.3
     - array, from the precharge well tap to the top well tap
   * - vrs
     - 2.54
     - array, up to the vrs line
   * - vss (shield between RBL and REFL)
     - 3.25
     - array, precharge and input pair
   * - RBL
     - 3.69
     - array, precharge and input pair (0.2 um wide in the pair)
   * - REFL
     - 2.81
     - precharge and input pair (0.2 um wide in the pair)
   * - vref
     - 2.37
     - precharge rows
   * - vss
     - 2.37 and 4.13
     - input pair, beside REFL and RBL
   * - dr, df
     - 1.93, 4.57
     - input pair to the latch's nfets
   * - tail
     - 1.49 and 5.01, then 3.25
     - input pair to below the vdd rail, then to the tail switch
   * - vdd
     - 0.61 and 5.7
     - precharge to the vdd rail
   * - vdd (metal3)
     - 0.35
     - vdd rail to the output stage's vdd track
   * - vss (metal3)
     - 6.25
     - input pair's lower vss track to the bottom vss rail

Ports and probed nets
---------------------

The extracted netlist keeps the schematic's port order.

.. list-table::
   :header-rows: 1

   * - Net
     - Layer of the label
     - Note
   * - wbl
     - metal2
     - track at the top of the array
   * - rwl0 to rwl15, wwlb0 to wwlb15
     - metal1
     - word lines across the full width, labelled at the left edge
   * - vrs
     - metal1
     - line across the top of the column
   * - preb, pre, vref
     - metal1
     - lines across the precharge rows
   * - vdd, vss
     - metal1
     - rails across the latch, over the reset pfets' well tap and the nfets' substrate tap
   * - sae
     - metal1
     - line across the reset pfets' gates
   * - q
     - metal1
     - track in the output stage's channel
   * - rbl, refl
     - metal2
     - inner nets, labelled for probes
   * - sn0 to sn15
     - metal1
     - storage nodes, labelled for probes

The latch's inner nets appear in the extracted netlist as ``xsa_dr``, ``xsa_df``, ``xsa_tail``,
``xsa_outr``, ``xsa_outf``, ``xsa_set``, ``xsa_reset``, ``xsa_qb``, ``xsa_qx`` and ``xsa_qbx``, and each
cell's read node as ``xc0_mid`` to ``xc15_mid``. Only the labelled nets above are probed by benches.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Column width (pitch)
     - 6.5 um
   * - Column height
     - 55.84 um
   * - Cell height (array pitch)
     - 1.655 um
   * - Area of a cell
     - 10.76 um\ :sup:`2`
   * - Area of the column per bit
     - 22.7 um\ :sup:`2` (362.93 um\ :sup:`2`)
   * - Wiring on RBL, REFL and WBL, extracted
     - 12.50, 6.88 and 5.49 fF
   * - RBL-to-REFL coupling, extracted
     - 0.197 fF
   * - RBL's wiring and junction load, tt
     - 12.50 + 11.25 = 23.75 fF
   * - REFL's wiring and capacitor (2.7 by 2.7 um), tt
     - 6.88 + 16.25 = 23.13 fF
   * - Wiring on dr and df, outr and outf, tail
     - 5.52 and 5.54, 5.00 and 5.02, 7.08 fF
   * - Coupling of RBL and REFL to tail, dr and df
     - 0.17, 0.22, 0.11 fF and 0.24, 0.16, 0.27 fF
   * - REFL's change while RBL discharges, tt, ss_cold, ff_hot
     - 0.157, 0.187, 0.106 code steps (limit 0.333)
   * - The same with the planted fault ``column_shield_half``
     - 0.581, 0.670, 0.442 code steps (caught)

The figures are those of ``signoff run signoff/saurel_column.toml`` on commit c686991 and of its extraction.
Wiring is the sum of the extracted capacitors on a net. The area is the LVS check's figure. The junction
load is the capacitance of RBL in the extracted netlist without its wire capacitors (16.34 fF in an ngspice
AC run at tt, with the word lines, the precharge and sae off), less the 5.09 fF that REFL has besides its
capacitor, which is the input pair's gate load common to both lines. RBL's total of 28.84 fF and REFL's of
28.23 fF at tt keep the latch's kick common mode.
