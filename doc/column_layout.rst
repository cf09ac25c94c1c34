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
The two MIM capacitors (2 by 2 um, about 9.5 fF each) lie over cell pairs 1 (REFL) and 6 (RBL), with their
bottom plates on VSS.

Below the array are the precharge pfet, the REFL sampling gate and RBL's dummy sampling gate, and then the
StrongARM latch in rows with metal3 channels between them. The input pair is common-centroid in two rows,
ABBA over BAAB, one diffusion a unit, with a dummy unit tied to VSS at each end of both rows. RBL reaches
the A gates from channels above and below the pair, and REFL the B gates from the channel between the rows,
so the two gate nets never cross. The cross-coupled nfets and pfets are each a diffusion of three fingers,
the middle one the device and the outer ones its dummies, drawn mirror-symmetric about the tail (nfets) or
about their common centre (pfets).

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
     - metal4
     - riser at the left edge of the latch
   * - q
     - metal2
     - riser at the left edge of the latch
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
     - 111.58 um
   * - Cell height (array pitch)
     - 3.575 um
   * - Area of a cell
     - 48.3 um\ :sup:`2`
   * - Area of the column per bit
     - 94.2 um\ :sup:`2`
   * - RBL-to-REFL coupling, extracted
     - 0.15 fF
   * - Wiring on RBL and REFL, extracted
     - 21.4 fF and 20.9 fF

The figures are those of ``signoff run signoff/saurel_column.toml`` and of its extraction. The wiring on
the bit lines is well above the schematic's estimate, so the capacitors are drawn at the generator's
minimum to bring each line near its design load (see the note "Bit-line wiring of the drawn column").
