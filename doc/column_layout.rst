Column layout
=============

The column ``saurel_column`` is drawn by ``layout/saurel_column.tcl`` in Magic, and ``make layout`` writes
``build/layout/saurel_column.gds``. Every transistor is an instance of the kit's device generator
(``magic::gencell sky130::sky130_fd_pr__nfet_01v8`` or ``sky130_fd_pr__pfet_01v8``), and so is REFL's MIM
capacitor. The transistors are generated with ``guard 0`` and without the generator's mcon and metal1
(``viasrc 0 viadrn 0 viagate 0``), and the script draws the taps, the wells and all wiring from li up.
``signoff/saurel_column.toml`` holds the column to DRC (the kit's KLayout deck and Magic's full rules), LVS
against ``cells/saurel_column.spice``, extraction and the reference line's coupling row. That KLayout deck has
no check of difftap.11 (a P+ tap at least 0.13 um from an n-well), so ``layout/extra_rules.drc`` checks it,
and ``tests/test_layout_rules.py`` runs it on the drawn column.
``layout/plot_column.py`` draws ``doc/column_layout.png`` from the GDS.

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
its right. The storage nfet (0.55/0.5) follows between vrs and the read node, and the read nfet (0.55/0.15)
between the read node and RBL, on a diffusion of its own, with the read node joined in li. The generator
centres each gate contact on its gate, and the two gate contacts beside each other on one shared diffusion
would break the poly spacing (note "Generated transistors in the narrow column"). All three gates are
contacted on the word-line side. The storage node runs in li from the write pfet's drain to
the storage gate's contact and carries its label on a metal1 pad. The read and write word lines are metal1
lines across the full width, and the read gate's li reaches rwl right of the RBL contact. RBL, WBL and vrs
reach their metal2 tracks through stacked contacts, and vrs meets its line at the top of the column.

REFL's capacitor sits over cells 0 to 2, where only metal1 and metal2 are drawn, and takes no area of its
own. Its bottom plate is on vss and shields the array's tracks from the top plate, which comes down in metal4
to REFL in the precharge rows. Other metal3 keeps 1.2 um from the bottom plate and 1.34 um from the top plate
(note "REFL's capacitor and the metal3 keep-out").

Below the array are the precharge pfet row (REFL's sampling pfet, RBL's dummy pfet and the precharge pfet)
and the nfet row (REFL's sampling nfet and RBL's dummy), with the lines preb, pre and vref across the width.
The precharge pfet (1/0.15) sits 0.13 um below the row's centre line. The n-well that the generator draws
around it encloses the gate's end 0.18 um past the diffusion, and there it ends 0.13 um from the array's
bottom substrate tap. Its gate contact's metal1 pad laps onto the preb track.
REFL's devices are left of the shield on the axis (x = 3.25 um) and RBL's right of it, and a vss strip in
li and metal1 lies between the two lines' drains. RBL's track comes down from the array over the read drains
and meets its track through the pair on the precharge pfets' metal1 strap.

The input pair follows in two rows, ABBA over BAAB, each row three two-finger instances: a dummy and an outer
unit, the two inner units, an outer unit and a dummy. No A gate has a B gate beside it. The dummies are held
off on vss with both sides on the drain beside them, dr at both ends of the upper row and df at both ends of
the lower one, and ``cells/saurel_sa.spice`` lists them. Every gate of the upper row is contacted above it and
every gate of the lower row below it, and the two inner gates of a row are joined in li past the contact
column between them. The sources and drains come out into the channel between the rows, where the tail's
columns pass straight from row to row and the tracks from the top are dr, df, tail, dr and df. Above the
upper row REFL's track takes the inner gates and RBL's track beyond a vss track takes the outer ones. Below
the lower row the roles are exchanged, so RBL and REFL see the same wiring. Where REFL crosses RBL's upper
track, RBL drops to li under a vss patch.

The latch below is mirror-symmetric about the axis. Under a vdd rail follow the reset pfets on the sae line,
a vss rail, the cross-coupled nfets with the tail switch between them, and the cross-coupled pfets. The
generator contacts the fingers of a short multi-finger device on alternate sides, so each cross-coupled
device is one three-finger instance whose middle finger is the device and whose outer fingers are its end
dummies. The nfets are drawn upside down, so that the dummies' gates face the vss rail and the devices' gates
face the pfets, and one metal1 strap joins each nfet's gate to the pfet's below it. Each side's drain runs in
metal1 from the nfet to the pfet, and the two sides cross to the opposite straps in metal2. The cross-coupled
devices' dummies are held off with both sides on the node beside them, and the pfets' vdd side dummies are
fully shorted. The tail switch is two single fingers of 1.5 um mirrored about the axis, with both gates
facing down and joined in li, and sae reaches them on two metal2 lines either side of the axis. The tail
comes from the pair on two risers, which meet below the vdd rail and go on down the axis.

The output stage closes the column. Under the pfets' well tap is a row with the output latch's keeper pfets,
two in series a side. Below it the inverter pfet and the pull-up of each side are single fingers on their own
diffusions, with their gates facing up and joined in li to outr or outf. Then follow a channel of metal1
tracks (vdd, reset, set, qb, q, vss), the inverter nfets and the output latch's nfets, and a vss rail. The
keepers' gates and drains come down in metal2 straight to the nfets' gates and to their tracks. A metal3 vdd
trunk near the left edge and a metal3 vss trunk near the right edge join the rails.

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
     - 4.33, then 3.69
     - array down to the precharge pfets, then precharge and input pair (0.2 um wide in the pair)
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
   * - outr, outf
     - 0.75, 5.75
     - cross-coupled pfets to the inverter nfets (0.2 um wide)
   * - reset, qb, q, set
     - 1.75, 2.75, 3.75, 4.75
     - keepers' gates to the output nfets' gates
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
     - 57.29 um
   * - Cell height (array pitch)
     - 1.655 um
   * - Area of a cell
     - 10.76 um\ :sup:`2`
   * - Area of the column per bit
     - 23.31 um\ :sup:`2` (373.00 um\ :sup:`2`)
   * - Wiring on RBL, REFL and WBL, extracted
     - 11.55, 6.99 and 5.82 fF
   * - RBL-to-REFL coupling, extracted
     - 0.222 fF
   * - RBL's wiring and junction load, tt
     - 11.55 + 11.23 = 22.78 fF
   * - REFL's wiring and capacitor (2.65 by 2.65 um), tt
     - 6.99 + 15.68 = 22.67 fF
   * - Wiring on dr and df, outr and outf, tail
     - 5.57 and 5.60, 5.47 and 5.48, 7.33 fF
   * - Coupling of RBL and REFL to tail, dr and df
     - 0.17, 0.22, 0.11 fF and 0.25, 0.16, 0.27 fF
   * - REFL's change while RBL discharges, tt, ss_cold, ff_hot
     - 0.126, 0.141, 0.118 code steps (limit 0.333)
   * - The same with the planted fault ``column_shield_half``
     - 0.427, 0.479, 0.405 code steps (caught)

The figures are those of ``signoff run signoff/saurel_column.toml`` on commit 5f7339d and of its extraction.
Wiring is the sum of the extracted capacitors on a net. The area is the LVS check's figure. The junction
load was taken on the extraction of 6b3b448, whose devices and junction areas the present extraction repeats.
It is the capacitance of RBL in the extracted netlist without its wire capacitors (16.33 fF in an ngspice
AC run at tt with RBL and REFL at 1.2 V, and the word lines, the precharge and sae off), less the 5.10 fF that
REFL has besides its capacitor, which is the input pair's gate load common to both lines. RBL's total of
27.88 fF and REFL's of 27.77 fF at tt keep the latch's kick common mode.
