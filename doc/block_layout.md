# Block layout

The mixing DAC is drawn as one cell, mixdac, by layout/mixdac.tcl. The script builds the signed-off parts from their own scripts (the source array from its case file, the bias branch, the five stacks and the five driver cells from their scripts in layout/), places them and wires them. `make layouts` builds build/gds/mixdac.gds and gazlay's netlist of the block, build/spice/mixdac.spice, which instantiates the parts with the nets of the schematic. The parts are drawn exactly as when they are built alone, and their netlists go to build/spice/mixdac/ so that they do not overwrite the parts' own.

![mixdac](img/mixdac.png)

## Floorplan

The source array sits at the bottom and its origin is the block's origin. The row of nineteen stacks runs above it, centred on the array's middle column, with a pitch of 21.78 um (1 um between the guard rings of neighbouring stacks). Each stack's drivers sit straight above it, at the same x. The bias branch sits left of the array, 4.8 um from its ring and level with its bottom edge. The row is 2.3 times as wide as the array, so the space right of the array under the row holds nothing.

| Height (um) | Contents |
|---|---|
| -16.3 to 172.8 | source array, and the bias branch from -16.3 to 122.7 |
| 174.0 to 188.4 | nineteen drain lanes at 0.8 um |
| 187.6 to 236.4 | stacks (origin at 190.0) |
| 238.6 and 242.4 | OUTN and OUTP rails |
| 243.9 to 330.2 | drivers (origin at 248.67) |
| 331.1 | top edge |

| Part | Count | Width x height (um) | Area each (um2) | Area in all (um2) |
|---|---|---|---|---|
| src_dac | 1 | 183.45 x 189.13 | 34696 | 34696 |
| bias | 1 | 88.875 x 139.025 | 12356 | 12356 |
| cell_msb | 15 | 20.78 x 48.84 | 1014.9 | 15223 |
| cell_b8 | 1 | 20.78 x 48.84 | 1014.9 | 1015 |
| cell_b4 | 1 | 20.78 x 48.84 | 1014.9 | 1015 |
| cell_b2 | 1 | 20.78 x 45.59 | 947.4 | 947 |
| cell_b1 | 1 | 20.78 x 43.965 | 913.6 | 914 |
| drivers_msb | 15 | 14.765 x 86.33 | 1274.7 | 19120 |
| drivers_b8 | 1 | 14.765 x 83.08 | 1226.7 | 1227 |
| drivers_b4 | 1 | 12.8 x 81.83 | 1047.4 | 1047 |
| drivers_b2 | 1 | 12.8 x 81.71 | 1045.9 | 1046 |
| drivers_b1 | 1 | 12.8 x 81.59 | 1044.4 | 1044 |
| all parts | | | | 89650 |
| block | 1 | 416.42 x 347.405 | | 144666 |

The sizes are the bounding boxes of the GDS. The parts fill 62 % of the block, and the wiring channels and the empty corner right of the array take the rest. The block is under the 150000 um2 of the area row.

## Order of the cells

From left to right the places hold B[0], B[3], T[11], T[14], T[8], T[5], T[10], T[3], T[1], T[0], T[2], T[4], T[9], T[6], T[7], T[13], T[12], B[2] and B[1]. T[0] is in the middle, over the taps of the output rails (below). T[1] and T[2] take the two places beside it, and every other pair of consecutive thermometer cells (T[3] and T[4] up to T[13] and T[14]) takes a pair of mirrored places. So every pair of mirrored places holds two cells of the same weight, which makes the output tree symmetric, and every even thermometer code turns on a set of cells that is balanced about the taps. Which pair takes which places was chosen so that the MSB drain tracks come nearest one length without turns. The binary cells take the ends, with 9 units on the left (B[0] and B[3]) and 6 on the right.

## Wiring

The parts use metal1 to metal3, and the block adds its own wires on metal3 to metal5. The metal3 straps of a stack lie within 3.13 um of its left edge and those of a driver cell within 6.63 um, so each cell's own metal3 wires run on fixed tracks right of them, from 4.2 to 14.2 um, and come down or up to the buses where they land. A bus of a small cell that ends short of its track is run on to it in metal2. The wires, via stacks, bus taps and turns are drawn by the helpers in gazlay/route.tcl, which find a part's buses and straps from what the column and array generators record, and tests/route.test holds their tests.

| Layer | Use |
|---|---|
| metal3 | the cells' wires to their buses and straps, the drain exits, the bias risers at the left edge, the data, LO and CLK pins |
| metal4 | every rail, the drain lanes, the jogs from the driver straps to the cells' tracks, the bias links; the array's own VSS sheet |
| metal5 | OUTP and OUTN, two VSS straps and two VDD straps |

| Rail | Height (um) | Width (um) | Taps |
|---|---|---|---|
| VBC | 193.55 | 0.5 | straight down onto each stack's VBC bus |
| VSS | 210.0 | 1.5 | each stack's VSS strap, the two metal5 VSS straps |
| VBS (IREF) | 216.35 | 0.6 | each stack's VBS bus |
| VC | 233.0 | 0.6 | each stack's VC bus |
| OUTN, OUTP | 238.6, 242.4 | 1.5 | each stack's output buses; metal5 above the middle cell |
| LON, LOP | 253.67, 255.67 | 1.0 | each driver cell's LON and LOP straps |
| VDD | 284.67 | 1.5 | each driver cell's VDD strap, the two metal5 VDD straps |
| VSS | 288.67 | 1.5 | each driver cell's VSS strap, the two metal5 VSS straps |
| CLK | 312.67 | 0.6 | each driver cell's CLK strap |

Each driver cell's DP, DN, LOPI and LONI straps jog on metal4 to the cell's own metal3 tracks, which run down to the stack's buses of the same names. D jogs the same way to a track that runs up to the top edge, where it carries the pin.

### Drain tracks

Every drain track of the array runs the full height of the array, so a source can leave through any column it holds. Each source leaves through one of its tracks, run straight up out of the top of the array. A lane of its own on metal4 takes it across to its stack, and a metal3 wire goes up to the stack's CS bus. A track within 0.7 um of any stack's CS wire is not used. Each MSB source takes the track that brings its length nearest a common target, and the target is the one at which the MSB lengths spread the least. A binary source takes its nearest track. The MSB tracks that are then still shorter than the longest get one turn (`gazlay::Meander`) in the riser above the array, towards their stack, which adds twice its height. A turn adds at least 1.4 um and needs a free strip 1.4 um wide beside the exit. T[10] and T[4] found none, since the exits of T[6] and T[8] lie exactly 1.4 um away, and they stay 2.2 um and 1.9 um short.

| Place | Cell | Units | Source | Exit column | Exit x (um) | Straight (um) | Drawn (um) |
|---|---|---|---|---|---|---|---|
| 0 | B[0] | 1 | Z | 9 | 87.04 | 219.56 | 219.56 |
| 1 | B[3] | 8 | W | 1 | 14.74 | 125.47 | 125.48 |
| 2 | T[11] | 16 | L | 1 | 13.34 | 102.29 | 102.30 |
| 3 | T[14] | 16 | O | 2 | 24.21 | 91.38 | 102.66 |
| 4 | T[8] | 16 | I | 5 | 50.54 | 95.94 | 102.67 |
| 5 | T[5] | 16 | F | 7 | 68.09 | 91.70 | 102.67 |
| 6 | T[10] | 16 | K | 10 | 98.62 | 100.45 | 100.45 |
| 7 | T[3] | 16 | D | 12 | 114.77 | 94.82 | 102.66 |
| 8 | T[1] | 16 | B | 14 | 133.01 | 91.28 | 102.66 |
| 9 | T[0] | 16 | A | 16 | 151.96 | 88.45 | 102.66 |
| 10 | T[2] | 16 | C | 3 | 29.49 | 98.66 | 102.67 |
| 11 | T[4] | 16 | E | 5 | 49.14 | 100.78 | 100.79 |
| 12 | T[9] | 16 | J | 7 | 69.49 | 102.22 | 102.22 |
| 13 | T[6] | 16 | G | 10 | 97.22 | 96.27 | 102.66 |
| 14 | T[7] | 16 | H | 12 | 116.16 | 99.11 | 102.66 |
| 15 | T[13] | 16 | N | 14 | 137.21 | 99.84 | 102.66 |
| 16 | T[12] | 16 | M | 16 | 156.16 | 102.67 | 102.66 |
| 17 | B[2] | 4 | X | 9 | 85.64 | 194.97 | 194.97 |
| 18 | B[1] | 2 | Y | 9 | 86.34 | 216.05 | 216.05 |

A length runs along the wires' centre lines from the top of the array's track to the CS bus, and leaves out the array's own tracks and buses. The build prints these lengths (`mixdac: drain` in build/log/mixdac.log). The fifteen MSB tracks lie within 100.45 and 102.67 um. The binary tracks are longer and not matched: X, Y and Z are only in the array's middle column, and the binary cells sit at the ends of the row.

### LO and CLK

LON, CLK and LOP come down from their pins at the top edge to their rails in the middle cell, each 7.035 um right of that cell's own LON and LOP straps (CLK 2.835 um right of its strap). LOP's rail is 2 um higher than LON's, so LOP's pin wire steps 2 um across near the top. LOP and LON therefore reach every cell over the same length, from 84.44 um at T[0] to 280.46 um at B[0], and CLK from 21.24 um to 217.26 um. The rails are fed in the middle but are not an equal-length tree: the arrival at a cell moves with its distance from the middle, 21.78 um per place, and mirrored places differ by twice the offset of the feed from the middle cell's straps, 14.07 um for LOP and LON and 5.67 um for CLK. The build prints every length (`mixdac: LON CLK LOP`).

### Outputs

The OUTP rail is tapped at the middle cell's own OUTP track and the OUTN rail at its OUTN track, so every pair of mirrored cells reaches the tap over the same length of rail. From the taps, OUTP rises on metal5 to the top edge, and OUTN steps 4 um left on metal5 at its own rail's height, below the OUTP rail, and rises beside it.

### Bias and supplies

The bias branch's IREF, VBC and VC straps jog left on metal4 to three metal3 risers at the left edge, which go up to the VBS, VBC and VC rails. IREF also runs right to the array's gate strap G. G lies under the array's metal4 VSS sheet, so its metal3 strap is run down below the sheet, where a metal4 wire joins it. The array's DR bus is run out of its left end and up to the bias's NR bus. The bias's VSS strap joins the array's sheet by a 2 um metal4 wire, and its n-well ring (VDDA) is brought out to the left edge on metal4.

Two metal5 VSS straps, 40 um either side of the array's middle, run from the bottom edge over the sheet, with a via4 every 10 um, up through both VSS rails to the top edge. This joins the VSS of every ring and of the array's sheet. The VSS pin is at the bottom edge, over the array, because the array carries nearly all of the block's current and an extraction with wire resistance ties a port at one label. With the pin at the top edge, the whole array would sit above its pin by the drop along the straps. Two metal5 VDD straps run from the drivers' VDD rail to the top edge.

## Ports and probed nets

| Port | Layer | Place |
|---|---|---|
| OUTP, OUTN | metal5 | top edge, near the middle |
| B[3:0], T[14:0] | metal3 | top edge, over each cell's drivers |
| CLK, LOP, LON | metal3 | top edge, in the middle cell |
| IREF, VDDA | metal4 | left edge, beside the bias branch |
| VDD | metal5 | top edge |
| VSS | metal5 | bottom edge, over the array |

The top cell also names every net that the dc, tran and twotone testbenches probe inside the block, by the flat schematic's names: VBC and VC on their rails, and in each of the nineteen cells the links dp, dn, lopi and loni, the stack's inner nets (xstack.x, a, b, sp, sn) and the drivers' inner nets (xdrivers.xlatch.q and the other fifteen that the tran bench saves), 477 names in all. A label sits on a piece of metal drawn over the net's strap, bus or wire. tests/test_block.py reads the built GDS and the exported benches and requires a label for every port and every probed net.

## Verification

`signoff run build/block.toml --only drc,lvs` (signoff 1.6c, 2026-12-21) on the layout of commit b375fc3 passed drc (the kit's KLayout deck and Magic's full rules, 34 s) and lvs against build/xschem/mixdac.spice (963 devices and 28 ports match, with signoff's comparison of device sizes within 1 %, 20 s). build/block.toml is a scratch configuration, not committed, that includes signoff/gazlay.limits.toml and lists only the cell mixdac with that layout and schematic. The same lvs run against gazlay's own netlist of the block, build/spice/mixdac.spice, passed too. A layer-by-layer XOR in KLayout of each part inside build/gds/mixdac.gds against the part's own GDS found no difference. `python3 checks/rings.py build/gds/mixdac.gds` passed 276 rings and the array's 18 inner taps, after the check learned via4 and metal5. Magic's extraction of the flat block warns 238 times, 158 for the array's dummy fingers and 80 for the bias's capacitor fingers, as the parts do alone.

Pex was not run in the sign-off. The block's extracted netlist, with devices and coupling capacitance and no wire resistance, fails the SFDR and LO feedthrough rows of the specification at every corner. `signoff extract build/block.toml mixdac` (18 s) writes a capacitance-only netlist of 3950 transistor fingers and 4915 capacitors.

## Moving the specification rows onto the layout

Setting `layout = "build/gds/mixdac.gds"` for mixdac in signoff/gazlay.toml would make every row of the specification simulate the extracted block instead of the schematic. Before that can be done:

- The testbenches probe inner nets by the schematic's names with dots (xdut.xt7.dp), while signoff's extracted netlist writes them with underscores (xt7_dp, xt7_xstack_x). The probes must reach both, or the benches must take the extracted names.
- The block is to be signed off on our own RC netlist (`parasitics = "rc"`, `extracted = "path"`). `make rc` leaves the block out for now, because scripts/rc_extract.tcl takes every label with a dot for a leftover subcell label and stops on the probe labels. The extraction must tell the top cell's own labels apart, and our netlist of the block must then pass its check against signoff's RC netlist, including the LO and CLK arrival at each cell.
- Each fault that must fail a spec row (msb_wider, cascode_gate_high, and the opened quad switch for lo_feedthrough) must be planted in the layout as well as the schematic, or lvs fails first and the row has no netlist to run. The layout-only opened switch for lvs does not exist yet.
- The run times of the dc, tran and twotone benches on the extracted netlist must be measured against the budget (Run times in The mixing DAC on the schematic), since the schematic runs are already over it.
- The pending rows that say the layout is not drawn must be rewritten with the results on the layout.
