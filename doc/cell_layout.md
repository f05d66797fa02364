# Current cell layouts

The stack of each current cell (source cascode, data switches, bleeds, LO quad and output cascodes, ports OUTP OUTN CS VBS VBC VC DP DN LOPI LONI VSS) is drawn as a `gazlay::column` of five rows, each in its own substrate guard ring. The rows run bottom to top in the order of the current path, so the source cascode sits nearest the source array with CS at the bottom edge and the output cascodes sit at the top:

| Row | Devices | Nets it shares |
|---|---|---|
| 1, source cascode | MSC | x, VSS |
| 2, data switches | M2, M3 | x, a, b, VSS |
| 3, bleeds | MBA, MBB, MBP, MBN | a, b, sp, sn, VSS |
| 4, LO quad | M4 to M7 | a, b, sp, sn, VSS |
| 5, output cascodes | M8, M9 | sp, sn, VSS |

The column joins x, a, b, sp, sn and VSS on metal3 straps at the left end of the rows. The x strap (rows 1 and 2) and the sp strap (rows 3 to 5) share the first track, so the six straps take five tracks. Every other net belongs to one row and is labelled at the left end of its bus, and x, a, b, sp and sn are not labelled. Metal4 and metal5 are left free for the block.

The stack is drawn by one generator, `gazlay::stack NAME -units U`, whose widths default to the schematic's (wsw and wlo of U um, wcas of 1.25 U um). Each layout is a script in layout/ holding one such call (layout/cell_msb.tcl is `gazlay::stack cell_msb -units 16`), and `make layouts` builds build/gds/CELL.gds and gazlay's netlist build/spice/CELL.spice through scripts/build_case.tcl. A matched pair takes the fewest fingers, an even number per device, that keeps each finger at most 2 um wide (2.5 um for the cascodes), at least 0.42 um and on the 5 nm grid, and a width with no such split is refused. Every row's buses reach 3.33 um from its left end, the room of the five strap tracks, so that the narrow rows of the small cells still take their straps. tests/stack.test checks the refusals and a three-unit stack worked by hand, and the case stack_u3 is signed off with the other cases.

## Finger split

Each entry is the number of fingers per device times the width of one finger in um. The product is the device's total width, and every finger is at least 0.42 um wide.

| Row | L (um) | cell_msb | cell_b8 | cell_b4 | cell_b2 | cell_b1 | Pattern |
|---|---|---|---|---|---|---|---|
| source cascode | 0.5 | 16 x 2.5 | 8 x 2.5 | 4 x 2.5 | 2 x 2.5 | 1 x 2.5 | A repeated |
| data switches | 0.15 | 8 x 2 | 4 x 2 | 2 x 2 | 2 x 1 | 2 x 0.5 | ABBA repeated |
| bleeds | 4 | 1 x 8 | 1 x 8 | 1 x 8 | 1 x 8 | 1 x 8 | CABD |
| LO quad | 0.15 | 8 x 2 | 4 x 2 | 2 x 2 | 2 x 1 | 2 x 0.5 | ABCDDCBA repeated |
| output cascodes | 0.5 | 8 x 2.5 | 4 x 2.5 | 2 x 2.5 | 2 x 1.25 | 2 x 0.625 | ABBA repeated |

Down to cell_b4 the finger width stays the same in every row and only the count scales with the weight, so the junction capacitance scales with it too. The switch pair, the quad and the cascode pair are common-centroid in every cell.

The bleeds are drawn with one finger each, which is not common-centroid. Two fingers each at L = 4 um would make a row of 8 fingers about 38 um wide, nearly twice the widest other row, so the cell would double in width for the sake of one row. We accepted the mirror order CABD (MBP, MBA, MBB, MBN) instead, because to first order a mismatch between the bleeds of one pair does not reach the mixed output. The output takes plus or minus I minus the sum of the a and b bleeds, so only that sum sets the step of the cell. The difference between the sp and sn bleeds gives a fixed offset that the LO does not commute.

The source cascode's drain and source are named the other way round in its script (drain CS, source x). This puts the CS bus lowest, at the bottom edge of the cell, where the array's wire can land on it without meeting the x strap. The device is symmetric, and the lvs match does not depend on the order.

## Sizes and sign-off

All five cells are 20.78 um wide, which is the width of the bleed row. The height follows the finger widths.

| Cell | Width x height (um) | Area (um2) |
|---|---|---|
| cell_msb | 20.78 x 48.84 | 1014.9 |
| cell_b8 | 20.78 x 48.84 | 1014.9 |
| cell_b4 | 20.78 x 48.84 | 1014.9 |
| cell_b2 | 20.78 x 45.59 | 947.4 |
| cell_b1 | 20.78 x 43.965 | 913.6 |

The cells are `[[cell]]` entries in signoff/gazlay.toml. Each is compared with the stack schematic at its weight, the netlist that scripts/export_schematics.sh writes as build/xschem/CELL.spice, and tests/test_cells.py checks that those netlists hold the same devices as the cells of the flat block. In `signoff run signoff/gazlay.toml --only drc,lvs -j 8` (signoff 1.6c) on commit 3b49d2f (2026-12-20), all five passed drc in the KLayout deck and Magic's full rules and lvs with 13 devices, 11 ports and the port order, and `make check-rings` passed each with five rings. An earlier run with `--only pex`, on the commit that added the cells, gave a wiring capacitance (Magic's extraction, no resistance) of 142.2 fF in cell_msb, 94.6 fF in cell_b8, 70.9 fF in cell_b4, 64.3 fF in cell_b2 and 61.1 fF in cell_b1. doc/cell_study.md (On the drawn cell) runs the cell study's operating-point and LO benches on cell_msb as extracted.

## Every layout cell

The drivers (Primitives, Drivers of a current cell) and the bias branch (doc/bias_layout.md) are drawn the same way, as columns of ringed rows. The sizes are from the same run. The drivers of the binary cells came later, and that section gives their sizes.

| Cell | Contents | Width x height (um) | Area (um2) |
|---|---|---|---|
| cell_msb | stack of an MSB cell (16 units) | 20.78 x 48.84 | 1014.9 |
| cell_b8 | stack of the 8-unit cell | 20.78 x 48.84 | 1014.9 |
| cell_b4 | stack of the 4-unit cell | 20.78 x 48.84 | 1014.9 |
| cell_b2 | stack of the 2-unit cell | 20.78 x 45.59 | 947.4 |
| cell_b1 | stack of the 1-unit cell | 20.78 x 43.965 | 913.6 |
| drivers_msb | latch, data NANDs and LO NANDs of an MSB cell | 14.77 x 86.33 | 1274.7 |
| bias | bias branch with its decoupling | 88.875 x 139.025 | 12356 |

| cell_msb | cell_b1 | drivers_msb | bias |
|---|---|---|---|
| ![cell_msb](img/cell_msb.png) | ![cell_b1](img/cell_b1.png) | ![drivers_msb](img/drivers_msb.png) | ![bias](img/bias.png) |

The pictures of cell_b8, cell_b4 and cell_b2 are in doc/img too. `make pictures` writes them all from the built GDS.
