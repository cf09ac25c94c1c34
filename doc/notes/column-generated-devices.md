# Generated transistors in the narrow column

The 6.5 um column was first drawn with painted transistors, so that diffusions could be shared and gate contacts placed where the wiring needed them. When every transistor was made a `magic::gencell` instance of `sky130_fd_pr__nfet_01v8` or `sky130_fd_pr__pfet_01v8`, the generator's fixed contact positions broke four parts of that drawing. Every instance is drawn with `guard 0` and without the generator's mcon and metal1 (`viasrc 0 viadrn 0 viagate 0`), so that the column's own metal stays as it was.

## Storage and read nfets

The painted cell had the storage and read nfets on one diffusion with no contact on the read node, and the read gate's contact shifted off its gate. The generator centres a gate contact on its gate, and its contacts on a shared read node would leave the storage gate's poly pad (0.5 um wide) 0.20 um from the read gate's pad, under the 0.21 um poly spacing. Both gates must be contacted on the word-line side, because the substrate tap lies on the other.

The two nfets are now separate instances on two diffusions 0.27 um apart, with the read node joined in li. The read device moved 0.64 um to the right, which the cell had room for, and RBL's array track moved with its drain to x = 4.33 um. Below the array RBL meets its old track at x = 3.69 um on the precharge pfets' metal1 strap. With the generator's full-height li on the cells' 0.55 um contacts, the li down to the rwl contact would pass 0.14 um from the RBL contact's li, so the cell nfets use `diffcov 20` (one contact with short li), and the read gate reaches rwl right of the RBL contact. The cell keeps its 1.655 um pitch.

## Short multi-finger devices

For a gate of 0.15 um and more than one finger, the generator contacts the fingers on alternate sides. That suits the cross-coupled devices, whose dummies sit at the ends (three fingers, the middle one contacted alone). The tail, whose two fingers must both face down, is drawn as two single fingers mirrored about the axis, their gates joined in li. The inverter pfet and the pull-up of each side, which shared a diffusion and one gate contact, became two single fingers, and with them the output row no longer held the keepers' pfets. Those sit in a row of their own under the well tap, which makes the column about 1.5 um taller (57.29 um).

## DRC after the first build

LVS matched on the first build, and DRC found two faults:

- The metal2 lines of outr and outf, 0.3 um wide at x = 0.75 and 5.75 um, came 0.11 um from the via stack of the vdd trunk at the output channel (met2.2). They are drawn 0.2 um wide.
- The keepers' upper gate contacts were 0.155 um from the n-tap above them (licon.14, 0.19 um). The keepers' row moved 0.04 um down.

The precharge pfet's own n-well reaches below the drawn well to its gate contact, and it was placed 0.25 um further right, so that the well stays 0.34 um from the dummy sampling nfet.

## Planted fault

The planted fault `column_shield_half` started the vss shield's metal2 track at the array's bottom edge. Since the read word line was cut by a window 9 stages after the clock's rising edge (commit 5322141), RBL discharges for a shorter time within the row's window, and the fault gave 0.290 code steps on the painted column and 0.309 on the generated one at ss_cold, under the 0.333 that the row allows. The fault was not caught. It now also leaves out the li strip between the two lines' drains in the precharge rows, which raises the extracted RBL-to-REFL coupling from 0.687 fF to 0.791 fF, and the row gave 0.356 code steps at ss_cold. On the column's sign-off run of 5f7339d it gives 0.479 code steps at ss_cold, against the 0.333 that the row allows.

## Precharge pfet's well at the array's bottom tap

The generator's n-well around the precharge pfet (1/0.15, gate contacted below) encloses the poly's end, 0.31 um past the top of the diffusion. On the row's centre line that well reached up to y = -0.17 um, the lower edge of the array's bottom substrate tap, and the P+ tap touched it (difftap.11 asks for 0.13 um). Signoff's DRC deck has no such check. The kit's other KLayout deck marks it with its front-end rules switched on. The pfet now sits 0.13 um below the row, so its well ends 0.13 um from the tap, and its gate contact's metal1 pad laps onto the preb track. Its drain and source keep their contacts on the row's metal1 strap. The extraction holds the same devices, and preb to RBL gains 0.007 fF (0.268 to 0.275 fF). `layout/extra_rules.drc` checks the rule on every build.

Magic lists the devices of the redrawn column in another order. With the same devices and 0.007 fF more between preb and RBL, the margin bench's 20 samples at ff_hot came out different (worst 104.1 mV on 70f964b, 108.1 mV on b5ec268; single samples moved by up to 130 mV), and the level run at ss_cold read its held one 9.8 mV lower (1.1250 against 1.1152 V), while the other corners' levels moved by 3 mV or less. Both runs were whole sign-off runs on the same decks.
