# Source array

The DAC's 255 unit sources and 8 reference units sit in one common-centroid array, `gazlay::csarray`, drawn from a map with one character per unit. The core is 16 rows by 17 columns and a ring of dummy units is added around it, so the drawn array holds 18 x 19 units.

```tcl
gazlay::csarray src_dac -w 8 -l 4 -fingers 2 -pattern [gazlay::dacmap] -counts [gazlay::daccounts] -dummies 1
```

## Unit

A unit is two fingers of nfet_g5v0d10v5 at W = 8 um and L = 4 um on one island, with the drain in the middle and both sources outside. That gives a W/L of 4 and 64 um2 of gate. The plan asks for this size in its section Matching, where kit mismatch probes at 15.625 uA gave 0.72 % spread for a 16/4 um unit at tt and 0.88 % at ss_cold. We have not yet rerun those probes, and the cell study will measure the spread of this unit at every corner.

| Quantity | Value |
|---|---|
| Unit | 2 fingers, W 8 um, L 4 um, nfet_g5v0d10v5 |
| Unit pitch | 9.475 um across, 9.6 um up |
| Drawn size | 182.9 x 188.67 um, guard ring included |
| Drawn array | 18 rows x 19 columns of units |
| Area | 34,696 um2, from the drc and lvs run named under VSS grid |

## Wiring

All gates share the net G and all sources are on VSS. In every unit row a metal1 gate rail runs over the poly contacts, and a metal1 source rail runs over a p+ tap strip just below the diffusion. The tap strips keep every unit within the 15 um latch-up distance of a substrate tap, which the full array would otherwise break (Magic reports LU.2 on a ring-only array). The source rails run out onto the guard ring at both ends and are held by the VSS grid described below. The gate rails are joined by a metal3 strap at the left edge, which carries the G label.

Each unit's drain strip is joined by a short metal2 bar to a metal3 track that belongs to its source in that column. A column holds at most eight sources of the DAC map (three in the centre column), so eight tracks at 0.7 um pitch fit over each unit. Every track runs the full height of the array down to the source buses, so all tracks have the same length. Along the bottom edge one metal2 bus per source collects that source's tracks and carries its label (DA to DO, DW to DZ, DR).

The netlist has one device per source with m equal to units times fingers, and one shorted dummy device (drain and source on VSS, gate on G) for the dummy ring and the spare units.

## VSS grid

The unit sources reach VSS through a metal4 grid that covers the whole array. On every source rail, in every column, a stack of two via1, two via2 and two via3 cuts rises from the metal1 rail through small metal2 and metal3 pads to one metal4 sheet over all rows. The stacks sit between one column's drain tracks and the next column's, 0.3 um from both, so the drain and gate wiring on metal1 to metal3 is unchanged. metal5 stays free for the block's output tree.

Every contact and every piece of local interconnect on VSS becomes resistors in an extraction with wire resistance, so the diffusion and li1 of VSS are kept sparse. The tap strip under each rail carries no current and is contacted by one group of 0.85 um (two cuts) per column, and the guard ring by a group every 3.4 um on each side. The source strips of the units keep their full rows of contacts, since they carry the unit current. A stack has two cuts of each via, because every cut is a node of the extraction. Its resistance, about 6 ohm, moves every source by nearly the same amount, since every stack carries nearly the same current.

The VSS name sits on the metal4 sheet at the middle of its top edge. An extraction with wire resistance joins the port to its net at one point, the net's first label in the GDS: signoff renames the labels in the order of the file and the net takes the first name, and Magic's own extraction of our GDS puts the VSS node at the same label. Magic writes plain labels before port labels, so the grid's name is a plain label drawn before the ring's li1 marks. Drawn as a port it would come after the marks, and VSS would be joined at a point on the ring's li1, several ohms from the grid. That is what happened before the grid: the ring marks added on 2026-12-20 (commits e001046 and e5f59c3) moved signoff's VSS node from the ring's metal1 corner to the bottom li1 mark, which put every source about 35 mV above VSS. A port label with a 0.5 um pin box sits 1 um to the right of the plain label, because Magic reads a label back from GDS as a port only where it has a pin shape, and our own extraction takes its ports from Magic. A test reads the built GDS of src_4x4 and src_dac and requires the first VSS text to be on metal4.

`signoff run signoff/gazlay.toml --only drc,lvs -j 3` at commit 6e39583 passed drc (51 items) and lvs (62 items), including all six array cases, and `make check-rings` and `make tcltest` (173 tests) passed on the same build. Two small cases grew where the stacks needed room between the tracks (src_2x2 from 11.62 to 13.26 um across its ring, src_4x4 from 23.73 to 26.60 um), and src_dac and the other cases kept their outlines.

## Map

`gazlay::dacmap` writes the map, and doc/dacmap.md holds the map with its centroid report (generated by scripts/dacmap_report.tcl).

Each MSB source takes four units in the upper right quadrant and the mirror images of those four in the other three quadrants. Its centroid is therefore exactly the array centre, so linear gradients cancel. The quadrant's eight columns split into {1, 4, 6, 7} and {2, 3, 5, 8}, which have the same sum of squares (102), and its eight rows into {1, 2, 4, 7} and {0, 3, 5, 6}, which do too. Every MSB source takes one of each pair of sets, one unit per column and row of that 4 x 4 block, following a cyclic Latin square. So all fifteen MSB sources have the same second moment along both axes (25.5 and 21.25 pitches squared), and a quadratic gradient moves them all by the same amount, which leaves the INL unchanged. The order in which the thermometer code turns them on therefore does not matter for gradients. The 8-unit binary source and the reference share the last block. The 4, 2 and 1 unit sources and the nine spare dummies sit in the centre column, with the 1-unit source next to the centre, half a row off.

For example, source A (T[0]) has two units in the top row of the core, at x = -7 and x = 7 pitches from the centre column, and their mirror images in the bottom row. Its other twelve units follow the same pattern at columns 1, 4 and 6 of the quadrant.

The centroid report gives, for each source, its centroid offset from the array centre and its mean x2 and y2 in unit pitches. Its tests check hand-calculated values on small maps and the DAC map's 25.5 and 21.25.

## Operating point with wire resistance

`make array-op` extracts src_dac with signoff's RC settings (`signoff extract signoff/cell_rc.toml src_dac`, which keeps every resistor), copies the netlist to build/array/src_dac.rc.spice and runs `scripts/array_op.sh` on it. The bench holds G at 1.063 V, every drain port at 0.36 V and VSS at 0, solves one operating point at tt through scripts/run_bench.sh, and prints the 20 drain currents and, for every unit finger that is not a dummy, its source voltage against the VSS port. The spread is the largest minus the least of those voltages, with the two devices that set it, and the bench exits with 2 when it is over 1 mV. It exits with 1 and prints nothing when the netlist, a port, a device or a figure cannot be read, or ngspice fails.

The bench flattens the netlist itself, every line of it (resistors, capacitors and four-terminal nfet_g5v0d10v5 devices, nothing else), and finds each node's port through the resistors, so it reads signoff's netlist and a reduced one alike. A device's source is whichever terminal lies on VSS, its drain port the other.

Each unit finger is keyed by its place, the lower left corner of its gate in um, so that two netlists of the same layout can be compared device by device. signoff's netlist keeps no coordinates. It keeps Magic's device names (X0 to X683, numbered by ext2spice in an order set by the devices' places, so that signoff's extraction, ours and the map's name every device alike) and node names of the form NET__labelNxtK, where K is the number of Magic's resistance tap at the terminal. `scripts/array_devices.tcl` (`make build/array/src_dac.devices`) extracts the layout in Magic with resistance on the gate net only, so that every device gets a gate tap of its own, and reads each tap's place from the .res.ext file. The bench takes a device's place from that map by name, and refuses a device whose drain and VSS terminals, or gate tap where the node name shows one, disagree with the map.

The figures below are from the bench at commit 86ebc15 on the layout of commit 8edfcc6 (before), and from `make array-op` at commit bb7f576 (after), on 2026-12-20. The times are from a second run of each, one after the other at a85ed47, with KLU on one thread. Reading the netlist includes the kit models, which take 5.4 s alone (the bench's hand-made netlist of 21 devices).

| Figure | Before the grid | With the grid |
|---|---|---|
| Resistors in signoff's RC netlist | 152,297 | 26,846 |
| Capacitors | 912 | 912 |
| Netlist size | 8.3 MB | 1.5 MB |
| Read, kit models included | 13.4 s | 6.7 s |
| Operating point | 1.75 s, 4 iterations | 0.21 s, 4 iterations |
| Unit sources above VSS | 35.426 to 35.869 mV | 0.171 to 0.295 mV |
| Spread | 0.443 mV, X463 at (161.365, 96.0) over X361 at (80.38, 9.6) | 0.124 mV, X63 at (47.665, 9.6) over X572 at (165.655, 153.6) |
| MSB cells DA to DO | 186.187 to 186.254 uA | 241.745 to 241.771 uA |
| DR | 93.140 uA | 120.937 uA |
| DW, DX, DY, DZ | 93.191, 46.549, 23.281, 11.642 uA | 120.982, 60.480, 30.249, 15.128 uA |

One finger alone at the same bias with its source on ground carries 7.5825 uA (tests/cases/array/finger.spice), so an ideal MSB cell carries 242.64 uA. With the grid the MSB cells are 0.36 % under that, and they differ from each other by 0.026 uA, 0.002 LSB. Before the grid the whole array sat 35 mV above its VSS node, which took 23 % of every cell's current.

The design review quotes 16.5 to 23.8 mV and 213.5 uA per MSB cell. Those figures come close to the layout before the ring marks: the same bench on signoff's RC netlist of commit 5fd5c42 (146,163 resistors, VSS taken at the ring's metal1 corner) gives sources 16.447 to 23.084 mV, a spread of 6.637 mV and MSB cells of 207.40 to 207.67 uA. On the layout of 8edfcc6 the spread looked small only because the VSS node sat on the ring's bottom mark, at the middle of the array's lower edge. With the grid the spread stayed small at both node places we tried: an earlier build, with VSS still taken at the bottom li1 mark, gave 0.035 mV (stacks of more cuts, 75,766 resistors).

The bench's tests (tests/test_array.py) run it on a hand-made src_dac (tests/cases/array/small.spice, with its map) in which DA and DB have 40 and 90 ohm from source to VSS and DC and DD share 20 ohm, DC through 30 ohm more. Each source voltage is checked against the current times the resistance, the currents of the fingers whose sources sit on VSS against the finger deck above, and the two-finger DZ against twice that. Report-only tests put the spread just past and just under 1 mV and the worst pair in both orders, and every kind of unreadable netlist, map and figure must fail. A failed ngspice run is tested with a finger length that has no model. A run that does not converge cannot be built from the elements the bench accepts, since every gate sits on G, so that case rests on run_bench.sh, which voids any run whose log reports an error.

## Own netlist check

`scripts/array_check.sh OWN REFERENCE FOLDER` runs the bench on an own src_dac netlist and on signoff's RC netlist, both with the same device map, and pairs every unit finger by its place. Every drain current (the 19 cells and DR) must agree within 0.1 % of the reference and every unit source voltage within 0.3 mV. It prints the worst current and the worst source with the device, and exits with 1 when either misses, or when a report cannot be read, a device has no partner at its place, or the partners drain into different ports. `make check-rc` runs it on build/rc/src_dac.spice (written by `make rc`) against signoff's RC extraction, and `make test` runs `make check-rc`.

`make check-rc` at commit 6e39583 on 2026-12-20, with our own netlist from `make rc` (10,025 resistors and 1,977 capacitors against signoff's 26,846 and 912), passed. The worst current was DN at -0.0004 % and the worst source X170 at (9.765, 9.6) at +0.00002 mV. Our netlist was read in 7.1 s and solved in 0.16 s, signoff's in 7.7 s and 0.25 s, the two runs side by side. Both extractions join VSS at the grid's plain label, at (89.06, 171.48). The same run at commit 92452c6, after the later commits of our own extraction were merged, gave the same figures.

Before our own netlist existed, the check was run on two netlists made from signoff's at commit a85ed47. With the 18 resistors under 1 ohm shorted, the worst current was DY at +0.063 % and the worst source X569 at (95.04, 9.6) at -0.111 mV, and the check passed. With 690 ohm in series with the source of X1 (a DA finger at (47.665, 105.6)), X1 sat 4.963 mV higher and DA 0.148 % lower, and the check failed on both. Its tests (tests/test_array_check.py) hold these two runs, reports written by hand just past and just under each limit, the worst in both orders, devices paired by place under other names, a device missing from either side, and missing and garbled reports and netlists.

## Results

`make test` on 2026-12-19 (signoff 1.6c) ran drc with the kit's KLayout deck and Magic's full rules, lvs and pex on src_2x2, src_4x4 and src_dac, and all passed. That was before the VSS grid, whose drc and lvs run is named under VSS grid; pex has not been rerun since. The guard ring check passed the ring and the inner tap strips of each array. src_dac holds 684 transistors (342 units of two fingers).

![src_4x4](img/src_4x4.png)

The 4 x 4 test case (four sources, two fingers of W 2 um and L 1 um per unit) with its dummy ring, showing the gate strap at the left, the rails with a VSS stack in every column, the metal3 tracks, the four drain buses and the metal4 sheet over the units.

![src_dac](img/src_dac.png)

The DAC array.
