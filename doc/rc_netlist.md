# Own RC netlists

The block is to be signed off on our own RC netlist rather than on signoff's, whose extraction keeps every resistor. `make rc` writes one for every layout cell and for the source array case, as build/rc/CELL.spice. Magic extracts the cell twice from its GDS with fixed settings (scripts/rc_extract.tcl), and scripts/rc_reduce.py turns the two extractions into one netlist. It has resistance on every net, every capacitor of the capacitance-only pass with coupling counted once, and the ports of the LVS netlist in the same order, so that `extracted = "path"` can point at it.

## Extraction

The GDS is read and flattened in Magic, and the flat cell is extracted with these settings.

| Pass | Settings |
|---|---|
| both | `extract do local`, `do capacitance`, `do coupling`, then `ext2spice lvs` and `ext2spice cthresh 0` |
| capacitance only | `extract all`, `ext2spice` |
| with resistance | `extresist simplify off`, `threshold 0`, `tolerance 1e-6`, `extresist all`, `ext2spice extresist on` |

The second pass leaves every net resistive and the network as Magic draws it up, so every simplification is ours.

Labels decide where a net is tied, and that matters on a resistive net. When several labels carry one name, Magic's resistive extraction ties the net at every one of them. The array's VSS has five labels, four on the local interconnect of the ring and one on metal1, and tied at all five the unit sources sat about 5 mV above VSS instead of 35.6 mV, with every cell carrying 23 % more current than in signoff's netlist. A port is therefore tied at its first label in the GDS only, as signoff does, and keeps its port index. The subcells' labels tie inner nets the same way (on cell_msb they added 33 resistors and moved the OUTP current by 0.15 %), so they are erased before the flat cell is extracted. A third, quick extraction with them in place lists the subcell labels of each net beside the name Magic gives the net without them (a_X_Y, from the place of its first tile) in build/rc/CELL/CELL.names, and the reduction takes the inner net names of the LVS netlist (x, a, b, sp, sn) from that list. With these rules our raw network is signoff's: 84,428 resistors on src_dac and 5,522 on cell_msb in both.

## Capacitance

Magic's netlist written with extresist gives every piece of a net its share of the net's whole capacitance, coupling included, and then writes the coupling capacitors between labelled nets once more. On cell_msb that comes to 216.6 fF against 142.2 fF in the capacitance-only pass, and on src_dac to 12,096 fF against 5,360 fF. Our netlist takes the capacitance of the capacitance-only pass. Each net's capacitance to the substrate is spread over its pieces in the shares of the resistive extraction, and each coupling capacitor sits once, between the nodes that carry the two nets' names. Where Magic writes no node of the net's own name (an unlabelled inner net), the piece with the largest share carries the name. The totals of our netlists equal the capacitance-only pass to the last digit printed in the results below, and so do signoff's.

## Reduction

The reduction works on each net's resistor network and never eliminates a device terminal, a port or the node that carries a net's name.

1. Parallel resistors are merged.
2. Dangling pieces go: a node with one resistor and no device.
3. Series resistors are merged through nodes with two resistors.
4. An inner node is eliminated by the star-mesh transform when the resistors it adds between its neighbours, after merging with those already there, are no more than the resistors it removes. Nodes go fewest added resistors first.
5. The approximate step eliminates further inner nodes of up to 12 resistors, leaving out each new resistor whose two ends are already joined by a detour of at most `RC_STEPS` = 4 resistors and under `RC_RATIO` = 0.01 of its resistance, again only where the count does not rise.
6. The exact steps run again.

Steps 1 to 4 are exact at dc. An eliminated node's capacitance goes to its neighbours in proportion to their conductances, which keeps every net's capacitance. A resistor left out in step 5 would have carried at most about 1 % of the current of the detour beside it. The count after each step is in build/rc/CELL/reduce.log.

The src_dac row is from the array with its VSS grid (build/rc/src_dac/reduce.log on commit d4e30c0); before the grid Magic wrote 84,428 resistors, step 4 left 78,753 and the final count was 67,248.

| Cell | Extracted | After steps 1 to 3 | After step 4 | Final |
|---|---|---|---|---|
| cell_msb | 5522 | 5522 | 4098 | 3031 |
| cell_b8 | 4166 | 4166 | 2722 | 1693 |
| cell_b4 | 3503 | 3503 | 2066 | 983 |
| cell_b2 | 3294 | 3294 | 2004 | 982 |
| cell_b1 | 3220 | 3220 | 1820 | 113 |
| drivers_msb | 6857 | 6857 | 4881 | 1892 |
| drivers_b8 | 6270 | 6270 | 4454 | 1652 |
| drivers_b4 | 5697 | 5697 | 3730 | 1175 |
| drivers_b2 | 5453 | 5453 | 3565 | 945 |
| drivers_b1 | 5427 | 5427 | 3557 | 918 |
| bias | 24284 | 24284 | 18706 | 14352 |
| src_dac | 14124 | 14124 | 12282 | 10025 |

Parallel, series and dangling steps remove nothing from Magic's networks, as expected of a mesh whose inner nodes have three or four neighbours.

### Choice of the approximate setting

The setting was chosen on src_dac, before the array's VSS grid, against the check of `make check-rc`: the cell currents within 0.1 % and every unit source voltage within 0.3 mV of signoff's full RC netlist at tt. We compared one operating point of both netlists with G held at 1.063 V and every drain at 0.36 V. The trials below were run by hand on 2026-12-20 with variants of the reducer that are not committed, on the same raw network of src_dac as it was before the grid.

| Approximate step | Resistors | Largest drain current difference | Largest unit source voltage difference |
|---|---|---|---|
| none | 78753 | 0.0003 % | 0.0001 mV |
| detours under 0.01, 4 resistors (committed) | 67248 | 0.0030 % | 0.0023 mV |
| detours under 0.02, 6 resistors | 50227 | 0.21 % | 0.27 mV |
| detours under 0.1, 6 resistors | 27070 | 1.94 % | 2.47 mV |
| nodes merged across resistors under 1 ohm | 64450 | 11.1 % | 14.1 mV |
| new resistors left out under 0.001 of a node's conductance | 5033 | 28 % | 38.7 mV |

Merging across small resistors fails because the current of the array runs in the metal1 rails of VSS, whose segments of 0.13 to 0.16 ohm are among the smallest resistors of the net. Leaving out weak resistors by the conductance of their nodes fails at the VSS port, where many weak paths together carry all the current. The detour rule only drops a resistor that has a far stronger path beside it, so its error stays small, but it also removes little from the ladder of metal1, local interconnect and tap diffusion that makes up the array's VSS.

## Results

`python3 scripts/rc_report.py build/rc_report` on commit d4e30c0 (2026-12-20), with the array's VSS grid, extracted every cell with `signoff extract signoff/cell_rc.toml`, counted both netlists and ran one operating point of each cell on the schematic, on signoff's netlist and on ours. The ports sit on the levels of a held state (code high, LOP high, CLK high) that scripts/rc_report.py lists, and src_dac holds G at 1.063 V and the drains at 0.36 V. The runs use the sign-off's model cards at tt, KLU and one thread, three runs at a time. Parse is ngspice's elapsed time up to the analysis and includes the model cards, and the operating point is the time of `op` alone. Times under a second moved by up to half between two runs of the report. Before the grid, on commit 0cd4b33, src_dac had 152,297 resistors in signoff's netlist and 67,248 in ours, which took 15.14 s and 6.49 s to parse and 2.06 s and 1.64 s per operating point.

| Cell | Resistors, signoff | Resistors, own | Capacitors, signoff | Capacitors, own | Parse (s): schematic, signoff, own | Operating point (s): schematic, signoff, own |
|---|---|---|---|---|---|---|
| cell_msb | 12819 | 3031 | 268 | 417 | 0.18, 1.43, 0.46 | 0.001, 0.100, 0.057 |
| cell_b8 | 3483 | 1693 | 253 | 237 | 0.19, 0.47, 0.32 | 0.001, 0.016, 0.017 |
| cell_b4 | 1641 | 983 | 228 | 145 | 0.29, 0.41, 0.26 | 0.001, 0.009, 0.009 |
| cell_b2 | 987 | 982 | 225 | 137 | 0.19, 0.29, 0.25 | 0.001, 0.009, 0.011 |
| cell_b1 | 211 | 113 | 206 | 131 | 0.19, 0.23, 0.21 | 0.001, 0.002, 0.002 |
| drivers_msb | 3530 | 1892 | 550 | 567 | 0.34, 0.65, 0.46 | 0.004, 0.035, 0.031 |
| drivers_b8 | 3224 | 1652 | 538 | 521 | 0.24, 0.67, 0.47 | 0.003, 0.120, 0.023 |
| drivers_b4 | 2486 | 1175 | 502 | 447 | 0.24, 0.50, 0.56 | 0.003, 0.085, 0.023 |
| drivers_b2 | 1658 | 945 | 466 | 374 | 0.24, 0.40, 0.33 | 0.003, 0.017, 0.034 |
| drivers_b1 | 1431 | 918 | 462 | 366 | 0.35, 0.39, 0.33 | 0.004, 0.016, 0.043 |
| bias | 23886 | 14352 | 87 | 243 | 0.28, 1.92, 1.18 | 0.001, 0.100, 0.095 |
| src_dac | 26846 | 10025 | 912 | 1977 | 0.19, 2.93, 1.94 | 0.001, 0.207, 0.145 |

Our netlists carry more capacitors than signoff's because the capacitance to the substrate is spread over the pieces of each net. The same run gave these capacitance totals and the largest difference of a port current between the two RC netlists.

| Cell | Magic, capacitance only (fF) | Magic, with extresist (fF) | signoff (fF) | Own (fF) | Largest port current difference |
|---|---|---|---|---|---|
| cell_msb | 142.2 | 216.6 | 142.2 | 142.2 | 0.034 uA of 238 uA (OUTP) |
| cell_b8 | 94.6 | 129.7 | 94.6 | 94.6 | 0.0085 uA of 111 uA (CS) |
| cell_b4 | 71.2 | 86.7 | 71.2 | 71.2 | 0.0022 uA of 72 uA (OUTP) |
| cell_b2 | 64.9 | 76.2 | 64.9 | 64.9 | 0.0007 uA of 43.6 uA (OUTP) |
| cell_b1 | 61.9 | 71.3 | 61.9 | 61.9 | 0.0003 uA of 29.7 uA (OUTP) |
| drivers_msb | 287.2 | 498.6 | 287.2 | 287.2 | under 0.001 uA |
| drivers_b8 | 255.3 | 442.4 | 255.3 | 255.3 | under 0.001 uA |
| drivers_b4 | 223.3 | 384.3 | 223.3 | 223.3 | under 0.001 uA |
| drivers_b2 | 207.3 | 350.5 | 207.3 | 207.3 | under 0.001 uA |
| drivers_b1 | 205.9 | 346.6 | 205.9 | 205.9 | under 0.001 uA |
| bias | 479.9 | 507.9 | 479.9 | 479.9 | 0.087 uA of 186 uA (VDDA) |
| src_dac | 6964.9 | 13694.8 | 6964.9 | 6964.9 | 0.013 uA of 3970 uA (VSS) |

On src_dac, `make check-rc` (scripts/array_check.sh, doc/source_array.md) compares our netlist with signoff's device by device and fails CI when it misses. On commit d4e30c0, with the array's grid, it passed with the worst current DN at -0.0004 % and the worst unit source X170 at +0.00002 mV, with the sources between 0.171 and 0.295 mV. Before the grid (commit 0cd4b33) the same comparison, then made inside scripts/rc_report.py, gave 0.0030 % and 0.0023 mV with the sources at 35.426 to 35.869 mV.

### The cell study on our cell_msb

The operating-point bench of the cell study was run at tt on the schematic, on signoff's RC netlist of cell_msb and on ours, with scripts/extracted_deck.sh putting each extraction in place of the stack (`scripts/extracted_deck.sh build/xschem/cell_op.spice NETLIST`, then `scripts/run_bench.sh DECK tt FOLDER`), on commit 0cd4b33.

| Figure | Schematic | signoff's RC | Own RC |
|---|---|---|---|
| X (V) | 0.8138 | 0.7824 | 0.7830 |
| headroom margin (V) | 0.3246 | 0.2874 | 0.2880 |
| cascode margin (V) | 0.3018 | 0.2720 | 0.2727 |
| MSB current (uA) | 249.358 | 248.922 | 248.921 |

The two RC netlists give the same current within 1 nA. X differs by 0.65 mV because a different piece of net x carries the name: signoff names a drain of a cascode finger, we name the piece with the largest capacitance. Read at signoff's piece (x__t9 in ours), our X is 0.78235 V, as in signoff's netlist.

## Limits

- Before the array's grid, src_dac kept 67,248 resistors and took 6.5 s to parse against 15.1 s for signoff's netlist. With the grid it keeps 10,025 and takes 1.9 s with the model cards, so the parse no longer rules out the dc run of 4 s on its own, though the block's netlist will hold all cells together. Nearly all are on VSS. In an operating point of the exactly reduced netlist, dumped by hand, 1,000 of its 76,355 VSS resistors carried 96 % of the power dissipated in VSS. A reduction that merges nodes of nearly equal voltage in a dc solution of each net reached 5,835 resistors in a hand trial but missed the check (0.18 % and 0.41 mV), and it would need an assumed current at every terminal. We did not pursue it.
- The setting was chosen on the array's VSS before the grid. On the grid the check holds with a wider margin (above).
- Only dc was compared. The LO and CLK arrival at each cell (within 2 ps in the plan) was not run on our netlists, and neither were other corners.
- The times come from three runs in parallel on a shared machine.

## Signing off on these netlists

No `[[cell]]` uses `extracted = "path"` yet. A scratch configuration in build/ (not committed) that pointed `extracted` at build/rc/{cell}.spice for all twelve cells passed `signoff run --only pex` on 2026-12-20, 12 of 12, so signoff accepts them as matching their schematics and holding Magic's capacitance. To switch, the sign-off targets of the Makefile must build `rc` first, `make check-rc` passes on the array (it does on commit d4e30c0), and the block itself needs a layout and its own entry.
