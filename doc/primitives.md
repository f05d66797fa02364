# Primitives

## Finger rows

Every primitive is built on one engine that draws a row of fingers on shared diffusion. The fingers are placed left to right in pattern order. Each finger is turned so that it shares the strip on its left with its neighbour whenever the two have a net in common, and where they have none the diffusion is broken and a new island starts. The quad's letters are chosen so that ABCD, ABCDDCBA and ABCDABCD all fold onto a single island (strips P A N B P ... in the MSB pattern).

Every source/drain strip carries a column of diffusion contacts, local interconnect and mcon, and a metal1 strip that runs down to a metal2 bus for its net. Gate fingers run up to poly contact pads and then on metal1 to one metal2 bus per gate net. At L = 0.15 um the pads of neighbouring fingers would be closer than the poly spacing, so they are staggered in two rows. From L = 0.19 um on they stay in one row.

| Quantity | Value | Where it comes from |
|---|---|---|
| Source/drain strip | 0.29 um | 0.17 um contact and 0.06 um to the gate on each side |
| Finger pitch | L + 0.29 um | 0.44 um at L = 0.15 um |
| Poly endcap | 0.13 um | |
| Poly pad | 0.27 x 0.33 um | contact 0.17 um, enclosure 0.05 and 0.08 um |
| Pad to diffusion | 0.30 um from the contact | keeps the gate metal1 and li clear of the strip metal |
| Bus | 0.30 um metal2 at 0.50 um pitch | |
| Ring | 0.29 um tap, 0.60 um inside clearance | |

A net can drive a gate in a row and sit on a strip of the same row, as in a latch or a cross-coupled pair. It then has a gate bus above the diffusion and a strip bus below it. The two are joined by a vertical metal1 jumper past the right end of the row, one jumper per such net at a 0.40 um pitch, and the buses are lengthened to reach them. We keep the jumper on metal1, where nothing else runs beyond the diffusion, so that metal3 stays free for straps between rows. The net's label sits on its strip bus.

The buses stack outwards from the diffusion in the order in which their nets first appear, gate nets above and source/drain nets below. `gazlay::mos -order` names nets whose buses come first, nearest the diffusion, in the order given on each side. A bus couples mostly to the buses beside it, so for a matched pair such as the LO NAND outputs we order the buses so that each net of the pair has the other's counterpart as its neighbour.

The rule values live in one table, gazlay/rules.tcl.

Every edge is drawn on the 5 nm grid. Where a gate length is an odd number of grid steps, the poly contact cannot sit exactly on the finger's centre line, so it is placed half a step to the left, and the pad still encloses it by 0.05 um on both sides. The array's drain vias sit half a step low on an odd unit width in the same way. The drawing layer refuses any box with an edge off the grid, because Magic would otherwise move the edge quietly and drop the shrunk cut from the GDS.

A pfet row paints its own n-well, 0.18 um round the diffusion and at least 0.84 um wide, whether or not a ring goes round it. The 5 V pfet (pfet_g5v0d10v5) needs 0.33 um (diff/tap.17), and so do its thick-oxide taps (diff/tap.19). Without a ring the row ties that well itself. We draw an n-tap strip under the row, 0.6 um below its lowest bus, where the bottom side of a ring would run, with a contact strip, local interconnect, mcon and metal1 like one side of a ring. The well is stretched down over it with the usual 0.18 um enclosure, and the body port (VDD, or VDDA for the 5 V pfet) is labelled on the strip's metal1. The strip sits on the side away from the gates, so it crosses none of the gate wiring, and the source/drain metal1 ends on the buses above it.

The engine lives in gazlay/primitive.tcl. A primitive with fixed devices is a short declaration of its device type, its port order and one line per device. The quad reads

```tcl
gazlay::Fixed quad -device nfet_01v8 -ports {P N A B LOP LON VSS} -devices {
    A {M4 P LOP A}
    B {M5 N LON A}
    C {M6 N LOP B}
    D {M7 P LON B}
}
```

and `gazlay::Fixed` makes the proc `gazlay::quad`, which checks its options, draws the row with its ring and labels, and writes the netlist.

## Guard rings

The ring is a closed tap loop (p+ for the substrate, n+ inside an n-well for pfets) with a contact strip, local interconnect and mcon on each of its four sides and a metal1 loop on top. The contact strips stop 0.2 um short of the corners so that they keep clear of each other. The ring's supply port is labelled on the metal1 loop. A ring is on the body net of the row it holds, so the n-well ring of a 5 V pfet row is on VDDA and that of a 1.8 V pfet row on VDD. Thick-oxide devices get the thick-oxide tap types, and a thick-oxide n-well must keep 2 um from any other n-well (nwell.8) and 0.43 um from n+ diffusion and p+ taps outside it (diff/tap.18, diff/tap.20). The rule table holds those spacings for the code that places such a ring beside another.

Every ring carries its supply name as a label on the li1 of each side, in the middle of the side and 0.03 um in from its outer edge, over the tap and clear of the contacts. The label is the mark by which the guard ring check knows the loop as a ring. It names the net the ring is already on, so extraction sees nothing new. We put it on li1 and not on the tap because Magic reads every tap label back from GDS as a p+ label, which cuts it off an n+ ring, and the sign-off's lvs then reports the VDD port as open.

A row terminal on the body net, such as the grounded source of a tail device or the VDD source of a driver pfet, has its bus run out over the ring and dropped onto the metal1 loop with a via. It is then one net with the ring and is not labelled again.

A diode-connected device puts one net on a gate bus above the row and on a source/drain bus below it. The row joins the two with a metal1 riser 0.14 um right of the last strip's metal1, with a via1 at each bus, and a second diode net gets a second riser 0.4 um further right. The buses of such a row end 0.2 um past the last riser. Before the risers, `gazlay::mos` accepted a diode and drew the two buses apart, and only lvs would have caught it.

The CMOS pair (`gazlay::cmos`) puts an nfet row in a substrate ring and a pfet row above it in an n-well ring, 1 um apart, so each device sits in the ring of its kind. Nets that both rows use are carried between their buses on metal3 straps, which also hold the labels. The default nets make an inverter, which is the size of the LO and data drivers.

A column (`gazlay::column`) stacks any number of ringed rows, bottom first, with their rings lined up on the left and 1 um between the outer edges of neighbouring rings. That gap is what a thick-oxide substrate ring needs from the n-well of a thin-oxide pfet ring. Each row's map renames its ports to the column's nets. Every net that two or more rows use is carried on one vertical metal3 strap from its lowest row to its highest. The strap drops onto each row's metal2 bus with a via2, or, where the net is the row's own ring supply, onto the ring's metal1 through a via1, a metal2 pad and a via2. The ring's metal1 is 0.29 um wide and holds the 0.26 um via1 as it is, and the column widens it under the via only if a rule table gives a narrower ring. A supply strap lands on every ring side it crosses, so it lands once on the end rows and twice on the rows between. It simply passes over a row of the other kind, such as a VSS strap over an n-well row.

Straps sit on tracks of 0.7 um from the left end of the buses, in the order in which the rows first use their nets, and a strap takes the leftmost track that is free over its rows, so straps whose rows do not overlap share a track. `-straps` names nets whose straps are placed first, in the order given, which lets the straps of a matched pair have mirrored neighbours. A row's buses must run 0.2 um past the right edge of the last strap that lands on it, and the column refuses a row that is too short and names the `-reach` it needs. The straps and pads stay on metal3 and metal2, so metal4 and metal5 are left for the level above.

## Guard ring check

`checks/rings.py` reads the GDS that Magic writes and judges every tap loop in the top cell. The rule values it applies are the tap width of 0.29 um, contacts covered by li1 on all four sides, a join through the metal stack to VSS (p+) or to the supply the ring's marks name (n+ in n-well, VDD or VDDA), and every device diffusion inside a ring of its kind. Inside a closed ring a plain rectangle of tap counts as a tap strip, like the row taps of the source array, unless it carries a ring mark. A marked tap must be a closed loop wherever it lies, so the pieces of a generated ring that was cut (two opposite sides taken out, or the four corners cut) fail even inside another ring. A mark is not taken as a net name, so a ring still needs its supply through the metals, but it does say which supply that must be. Where the pieces of a cut ring meet only at the corner points, KLayout merges them into one loop, and the width rule refuses it there. A layout drawn by hand carries no marks, and inside a closed ring its cut ring still reads as tap strips. tests/test_rings.py keeps both unmarked cases as expected failures, so the miss stays in view.

Its tests in tests/test_rings.py draw rings with klayout.db and change one thing at a time. Two more cut a ring that the generators drew, in batch Magic, into two and into four pieces inside a ring from `gazlay::ring`. The fault patch tests/faults/ring_segment.patch cuts the left side of quad_min's tap after the cell is drawn, and the check then reports `open: tap is not a closed loop`.

## Cases

Each file in tests/cases holds one generator call. `make` builds them and `signoff run signoff/gazlay.toml` signs them off. In the run of signoff 1.6c on 2026-12-19 (`make test`, which calls `signoff run signoff/gazlay.toml`, on the commit that added the cascode and CMOS cases) every case passed drc in both the kit's KLayout deck and Magic's full rules, lvs, pex and the guard ring check, with these areas:

| Case | Call | Area (um2) |
|---|---|---|
| quad_min | quad, W 0.42, L 0.15, 1 finger | 31.2 |
| quad_msb | quad, W 8, L 0.15, 2 fingers, ABCDDCBA | 90.8 |
| quad_f3 | quad, W 4, L 0.15, 3 fingers, ABCDDCBAABCD | 84.4 |
| quad_l05 | quad, W 4, L 0.5, 2 fingers, ABCDDCBA | 90.5 |
| quad_interdigit | quad, W 4, L 0.15, 2 fingers, ABCDABCD | 65.8 |
| quad_lsb1 | quad, W 1, L 0.15, 1 finger (weight 1 of 16) | 33.8 |
| quad_lsb8 | quad, W 4, L 0.15, 2 fingers (weight 8 of 16) | 65.8 |
| row_nfet | nfet_01v8, W 2, L 0.15, 4 fingers | 31.6 |
| row_pfet | pfet_01v8, W 2, L 0.15, 4 fingers, n-well ring | 32.9 |
| row_pfet_pair | pfet_01v8 pair, W 1, L 0.15, ABAB (two islands) | 36.9 |
| row_nfet_tied | nfet_01v8, W 2, L 0.15, 2 fingers, source on VSS | 25.4 |
| row_pfet_driver | pfet_01v8 pair, W 4, L 0.15, ABBAABBA | 64.5 |
| row_nfet5v_l05 | nfet_g5v0d10v5 pair, W 4, L 0.5, ABBA | 60.1 |
| ring_quad | a ringless quad, W 2, wrapped by gazlay::ring | 38.4 |
| inv_ring | cmos inverter, pfet W 2, nfet W 1, L 0.15 | 55.5 |
| casc_msb | cascode, W 10, L 0.5, 2 fingers, ABBA | 116.0 |
| casc_msb_abab | cascode, W 10, L 0.5, 2 fingers, ABAB | 125.5 |
| casc_lsb | cascode, W 1.25, L 0.5, 1 finger (weight 1 of 16) | 36.2 |

The cases below came from random legal calls whose gate length or array width is an odd number of 5 nm steps, and the last one is a pfet row drawn without a ring. Before the grid repair all nine of the odd-size cases failed lvs and seven failed drc (`signoff run signoff/gazlay.toml --only drc,lvs` on the generators before the change). In the `make test` run on the commit that repaired them (signoff 1.6c, 2026-12-19), all nine passed drc in both decks, lvs and pex, and row_pfet_bare passed lvs and pex and the KLayout deck. Magic's full rules flagged row_pfet_bare for nwell.4 and LU.3, because its well had no tap. A ringless pfet row now ties its well with a tap strip, and on the commit that added the strip row_pfet_bare passed drc in both decks and lvs (`signoff run signoff/gazlay.toml --only drc`, then `--only lvs`, signoff 1.6c). The same two runs gave the areas of row_pfet_bare and ring_pfet_l235 below, which grew because of the strip and its well. Pex was not rerun for them. The run of 2026-12-19 gave src_dac 34696 um2, 15 um2 less than before, because its row pitch came out 5 nm smaller once the pitches were rounded up exactly.

| Case | Call | Area (um2) |
|---|---|---|
| ring_pfet_l235 | pfet_01v8 pair, W 2.005, L 0.235, BAABBA, drawn bare and wrapped by gazlay::ring | 55.2 |
| src_w6005 | array, W 6.005, L 1.56, 3 fingers, 9 units of A | 1643.2 |
| cmos_l775 | cmos pair, pfet W 3.85, nfet W 17.75, L 0.775, 4 fingers | 224.1 |
| quad_l1155 | quad, W 1.235, L 1.155, 6 fingers | 308.1 |
| row_nfet5v_l1095 | nfet_g5v0d10v5, three devices, W 0.42, L 1.095, CBACBA | 89.5 |
| quad_l2935 | quad, W 0.42, L 2.935, 4 fingers | 374.9 |
| src_l2805 | array, W 0.42, L 2.805, 2 fingers, 2 dummy rings | 803.3 |
| quad_l655 | quad, W 5.58, L 0.655, 1 finger, BCDA | 75.3 |
| src_l575 | array, W 2.01, L 0.575, 6 fingers, two sources on a 5 x 6 map | 1511.0 |
| row_pfet_bare | pfet_01v8, W 2, L 0.15, 2 fingers, no ring, well tap strip | 11.8 |

The two column cases passed drc in both decks and lvs in `signoff run signoff/gazlay.toml --only drc,lvs -j 3` (signoff 1.6c) on the commit that added `gazlay::column`, and the guard ring check passed on them. Pex was not run for them.

| Case | Call | Area (um2) |
|---|---|---|
| col_stack | column of a nfet_g5v0d10v5 row (W 2, L 0.5, 2 fingers), a nfet_01v8 switch pair (W 1, ABBA) and a quad (W 1, ABCDDCBA), VSS strapped through all three rings | 145.4 |
| col_nwell | column of a nfet_g5v0d10v5 row, a pfet_01v8 row and a nfet_01v8 row, with the VSS and x straps crossing the n-well row | 116.8 |

The drivers generator (Drivers of a current cell, below) has one case, drv_w3, the drivers at wsw = wlo = 3. That weight is in no cell of the DAC, and we keep it because every NAND row takes a fallback there, the LO rows for the grid and the data rows for the 0.42 um minimum. In `signoff run signoff/gazlay.toml --only drc,lvs -j 2` (signoff 1.6c, 2026-12-20) on commit 50a8c62 it passed drc in both decks and lvs against gazlay's own netlist, and `make check-rings` passed its nine rings. Pex was not run.

| Case | Call | Area (um2) |
|---|---|---|
| drv_w3 | drivers, wsw 3, wlo 3: LO PA 2 x 1.125 um, LO pull-downs 1 x 1.125 um, data PA 2 x 0.75 um, data pull-downs 1 x 0.63 um | 1058.7 |

The 5 V pfet and the MOS capacitor came with the bias branch. On the commit that added them, `signoff run signoff/gazlay.toml --only drc,lvs` (signoff 1.6c, 2026-12-20) passed all three in drc and lvs and gave the areas below, and `make check-rings` passed them. Pex was not run.

| Case | Call | Area (um2) |
|---|---|---|
| row_pfet5v_pair | pfet_g5v0d10v5 pair, W 2, L 1, ABBA, sources on VDDA, n-well ring on VDDA | 61.5 |
| row_nfet5v_cap | nfet_g5v0d10v5 capacitor, W 20, L 4, 3 fingers, drain and source on VSS | 384.9 |
| ring_pfet5v_min | pfet_g5v0d10v5, W 0.42, L 0.5, drawn bare and wrapped by gazlay::ring | 30.1 |

Two more cases hold diode-connected devices, whose gate and drain buses are joined on metal1 past the row end: row_nfet5v_diode (MV1 and MV2 of the bias branch, W 2, L 1, ABBA, two joins) and row_pfet5v_mirror (the bias branch's pfet mirror, W 2, L 1, ABCCBA, one join).

The ring and the bus clearances set most of the area of the small cells. quad_min holds 0.25 um2 of gate (four 0.42 x 0.15 um devices) in 31.2 um2.

The pictures below are made by `make pictures` (scripts/layout_png.py in KLayout) from the built GDS and committed.

![quad_msb](img/quad_msb.png)

The MSB quad, W = 8 um, two fingers per device in ABCDDCBA. Gate buses LON and LOP are at the top, the source/drain buses P, A, N and B at the bottom.

![quad_f3](img/quad_f3.png)

Three fingers per device, staggered gate pads.

![row_pfet_pair](img/row_pfet_pair.png)

A pfet pair in ABAB inside its n-well ring. The two devices have separate drains, so ABAB breaks into two islands.

![ring_quad](img/ring_quad.png)

A quad drawn without a ring and wrapped by `gazlay::ring`.

![casc_msb](img/casc_msb.png)

The MSB output cascode pair, 20 um per device in ABBA. M8 and M9 share no source or drain, so the row has three islands (A, BB, A). ABAB needs four, which is why casc_msb_abab is wider.

![inv_ring](img/inv_ring.png)

The inverter case. IN and OUT run between the rows on metal3, and the sources are dropped onto their rings.

## Drivers of a current cell

`gazlay::drivers NAME -wsw W -wlo W` draws the data latch, the two data NANDs and the two LO NANDs of one current cell at the sizes that the drivers schematic (xschem/drivers.sch) gives them. wsw and wlo are the widths in um of the cell's data switch and of its LO quad, 16 and 16 in an MSB cell and the weight in a binary cell. Both are required, must lie between 0.42 and 1000 um and must be on the 5 nm grid. The cell's ports are:

| Port | Direction | Use |
|---|---|---|
| D, CLK | input | data and sample clock of the latch |
| LOP, LON | input | LO pair |
| DP, DN | output | data switch gates |
| LOPI, LONI | output | LO quad gates |
| VDD, VSS | supply | 1.8 V supply and ground |

Nine rows are stacked by `gazlay::column`, bottom first: the LO NAND pull-downs, the LO PA pair and the LO PB pair, then the data NAND pull-downs, the data PA pair, the keeper pfets, the latch pfets, the latch nfets and the keeper nfets. Each row has one device type, W and L, so a wide device is split into fingers of the row's W and drawn as several letters on the same nets, which the netlist merges back. The inner nets of each gate have their own names (dp_c, dp_m, ck_c and so on), and the cells of the rows are named after the call, as in drivers_b4_nlo.

The latch and keeper rows are the same at every weight. They use 0.42 um fingers, which makes the CLK inverter two fingers, the data inverter three and each transmission gate four. The keepers and their cascodes are single 0.42 um devices, the keepers at L = 0.5 um. Pt1 and Pt2, and Nt1 and Nt2, share a centroid.

The four NAND rows follow the weight. Every NAND device of a pair has the same width, from the schematic's formulas:

| Devices | Width |
|---|---|
| data NAND PA | max(wsw/2, 1) |
| data NAND NA, NB, NC | max(3 wsw/16, 0.63) |
| LO NAND PA | max(3 wlo/4, 0.42) |
| LO NAND NA, NB, NC | max(3 wlo/8, 0.63) |

Each row is drawn with four fingers per device where the finger width is at least 0.42 um and on the 5 nm grid, and with two or one otherwise. The PA pairs are then drawn in ABBABAAB, ABBA or AB. In the pull-down rows a unit of that order is one three-finger stack (NC, NB, NA), turned every other time so that neighbouring stacks share their VSS or output strip (ABCFED for AB, where ABC is one NAND and DEF the other). A width that fits none of the three, such as the 3.001875 um pull-downs of wsw = 16.01, or a finger over the kit's 100 um, is refused with the width, and nothing is drawn. The PB pairs stay at 0.42 um.

ABBABAAB is common-centroid, and it is also its own mirror image with the two gates swapped, so the lop half of each LO row is the mirror image of the lon half and each output gets the same strips, three of them. AB is a mirror image in the same way, with one strip per output, but it has no common centroid. ABBA is common-centroid but is not its own mirror image with the gates swapped. The outer NAND takes both end strips of the island and the inner one a single shared strip in the middle, so at two fingers per device DP and LOPI have two drain strips and DN and LONI one. AABB would keep the halves mirror images with one strip each, at the cost of the common centroid. The binary cells use ABBA in the rows marked 2 in the table below.

The metal is the part that is not mirrored, because every net has one bus across the whole row and one strap up the column. A bus couples mostly to its neighbours, so the rows' bus order (`-order`) and the column's strap order (`-straps`) give each net of a pair the other's counterpart as its neighbour, with VDD or VSS in the middle. The pex netlist of drivers_msb on commit 6701073, where the cell was drawn by nine `gazlay::mos` calls, gives these wiring capacitances, summed per net:

| Nets | drivers_msb (fF) | the same cell without `-straps` (fF) |
|---|---|---|
| LOPI, LONI | 25.84, 26.17 | 25.05, 26.35 |
| LOP, LON | 11.19, 11.16 | 11.64, 11.73 |
| DP, DN | 30.75, 31.31 | 29.41, 31.53 |

The second column comes from a scratch build of that commit with `-straps` taken out, extracted the same way. The generator draws exactly the same drivers_msb. On commit 50a8c62 the old and new GDS gave the same text view from scripts/layout_view.py and KLayout's layout compare found them identical, and the netlists were the same line for line.

A column refuses a row whose buses end short of its straps. The generator works out the strap tracks with the column's own placement (`gazlay::Straps`) before it draws a row, and draws each row with the `-reach` that its straps need. In drivers_msb that is 3.33 um for the LO PB pair and 4.03 um for the two keeper rows, and the other rows are long enough by themselves.

The five cells of the DAC are each one call in layout/, built by `make layouts`. lvs checks each against the drivers schematic at its weight, the flat netlist build/xschem/drivers_CELL.spice that scripts/export_schematics.sh writes, and tests/test_cells.py checks that those netlists hold the same devices as the drivers of the cells of the flat block. In `signoff run signoff/gazlay.toml --only drc,lvs -j 2` (signoff 1.6c, 2026-12-20) on commit 50a8c62, all five passed drc in both decks and lvs with 36 devices, 10 ports and the port order, and `make check-rings` passed each with nine rings. Pex was not run. The sizes are from that run and the GDS of that commit. The fingers are finger width x fingers per device.

| Cell | wsw, wlo | LO PA | LO pull-downs | data PA | data pull-downs | Width x height (um) | Area (um2) |
|---|---|---|---|---|---|---|---|
| drivers_msb | 16 | 3 x 4 | 1.5 x 4 | 2 x 4 | 0.75 x 4 | 14.765 x 86.33 | 1274.7 |
| drivers_b8 | 8 | 1.5 x 4 | 0.75 x 4 | 1 x 4 | 0.75 x 2 | 14.765 x 83.08 | 1226.7 |
| drivers_b4 | 4 | 0.75 x 4 | 0.75 x 2 | 0.5 x 4 | 0.75 x 1 | 12.8 x 81.83 | 1047.4 |
| drivers_b2 | 2 | 0.75 x 2 | 0.75 x 1 | 0.5 x 2 | 0.63 x 1 | 12.8 x 81.71 | 1045.9 |
| drivers_b1 | 1 | 0.75 x 1 | 0.63 x 1 | 0.5 x 2 | 0.63 x 1 | 12.8 x 81.59 | 1044.4 |

The column is as wide as its widest row. From drivers_b4 down, that is the latch pfet row, so the binary drivers differ mostly in height, and the narrow rows leave space on the right.
