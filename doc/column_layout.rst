Column layout
=============

The column ``saurel_column`` is drawn by ``layout/saurel_column.tcl`` from the kit's device generators,
and ``make layout`` writes ``build/layout/saurel_column.gds``. ``signoff/saurel_column.toml`` holds it to
DRC (the kit's KLayout deck and Magic's full rules), LVS against ``cells/saurel_column.spice``, extraction,
and the reference line's coupling row. ``layout/plot_column.py`` draws ``doc/column_layout.png`` from the GDS.

.. image:: column_layout.png
   :height: 600

Floorplan
---------

The 16 gain cells are stacked from the bottom, in pairs mirrored about a shared n-well tap, so that the
write pfets of a pair share one well and neighbouring pairs share a substrate tap. In each cell the storage
nfet (8 um channel) runs along the cell with the read nfet at its end, the write pfet sits above the storage
gate, and the cell's held-off REFL read device sits beside the read device on the far side of the VSS track.
The three nfets of a cell are 0.55 um wide. They keep the diffusion edge that faces the n-well and widen
toward the substrate tap, and the REFL device has its gate contact on the n-well side, because below the
diffusion its metal1 pad would come too close to the read word line.
The two MIM capacitors (2 by 2 um, about 9.5 fF each) lie over cell pairs 1 (REFL) and 6 (RBL), with their
bottom plates on VSS.

Below the array are the precharge pfet, the REFL sampling gate and RBL's dummy sampling gate, and then the
StrongARM latch, drawn mirror-symmetric about the vertical axis of its input pair (x = 5.975 um). The input
pair is common-centroid in two rows, ABBA over BAAB, one diffusion a unit, with a dummy unit tied to VSS at
each end of both rows. Neighbouring diffusions of one net are joined in metal1, and the drains and the tail
reach metal3 tracks in the channels on either side of the REFL channel between the rows. RBL reaches the A
gates from channels above and below the pair, and REFL the B gates from the channel between the rows, so the
two gate nets never cross. The VSS track at x = 10.55 um and a VSS track on each side of REFL's channel
shield REFL from RBL and from the pair's drains.

Under the pair follow the five reset pfets, whose gates share one metal1 bar (sae), then the cross-coupled
nfets with the tail switch and the inverter nfets, and then the cross-coupled pfets with the inverter pfets.
Full-width tap rails in metal1 run between these rows: VDD above the reset pfets, VSS above the nfets and VDD
below the pfets. dr, df and tail come down from the pair on metal4 risers at the axis and 1.54 um either side
of it. The cross-coupled nfets and pfets are each a diffusion of three fingers, the middle one the device and
the outer ones its dummies. The nfets are drawn upside down, so that each nfet's gate faces the gate of the
pfet below it and one metal1 strap joins the two. Each side's drain is a metal1 line from the nfet to the pfet,
and the two sides cross to the opposite straps in metal2. The dummies are held off (nfet gates on the VSS
rail, pfet gates on the VDD rail) with both diffusions on the node beside them, so that they add no gate
capacitance to outr, outf, dr or df. The pull-up pfets of q and qb sit outside the inverter pfets, on the
same gate straps, and their drains come down in metal2 to the output latch. The output latch lies below, its
pfets over its nfets with the channel of their drains between them, and set and reset come down to it in
metal2 from the inverters. The wiring of the
latch's nets is given in the note "Wiring of the latch's inner nets".

Vertical tracks in metal2, from left to right:

.. list-table::
   :header-rows: 1

   * - Track
     - Centre (um)
     - Length
   * - WBL
     - 7.645
     - array
   * - VSS (shield of WBL)
     - 8.65
     - array
   * - RBL
     - 9.82
     - array and precharge, into the latch's top channel
   * - VSS (shield between RBL and REFL)
     - 10.55
     - array, precharge and the input pair
   * - REFL
     - 11.28
     - array and precharge, into the input pair's middle channel
   * - VSS
     - 12.6
     - whole column
   * - VDD
     - 13.1
     - whole column

Ports and probed nets
---------------------

The extracted netlist keeps the schematic's port order.

.. list-table::
   :header-rows: 1

   * - Net
     - Layer of the label
     - Note
   * - wbl, vdd, vss
     - metal2
     - tracks at the top of the array
   * - rwl0 to rwl15, wwlb0 to wwlb15
     - metal1
     - word lines across the full width, labelled at the left edge
   * - pre, preb, vref
     - metal1
     - lines across the precharge rows
   * - sae
     - metal1
     - bar across the reset pfets' gates
   * - q
     - metal3
     - track between the output latch's pfets and nfets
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
     - 13.5 um
   * - Column height
     - 89.35 um
   * - Cell height (array pitch)
     - 3.575 um
   * - Area of a cell
     - 48.3 um\ :sup:`2`
   * - Area of the column per bit
     - 75.4 um\ :sup:`2`
   * - RBL-to-REFL coupling, extracted
     - 0.156 fF
   * - Wiring on RBL and REFL, extracted
     - 21.8 fF and 22.1 fF

The figures are those of ``signoff run signoff/saurel_column.toml`` and of its extraction. The wiring on
the bit lines is well above the schematic's estimate, so the capacitors are drawn at the generator's
minimum to bring each line near its design load, and the cell's nfets are widened to keep the level window
at ss_cold (see the note "Bit-line wiring of the drawn column").
