# gazlay

gazlay is a library of Magic Tcl layout generators for analog primitives on SKY130, and the 8-bit current-steering mixing DAC that will be built from it for an RF transmitter tile. Each generator draws its cell from Magic's own layer types, labels the ports on metal, puts the devices inside a guard ring of the right kind and writes the SPICE subcircuit that the layout must match. No kit device cell or macro is copied.

The DAC's current cell and bias branch are drawn in xschem and sized at every corner of the specification, and doc/cell_study.md gives the results. The whole converter is drawn as a schematic too (xschem/mixdac.sch), and its dc rows are signed off on that schematic at every corner and mismatch sample, as doc/mixdac.md describes. So far the library has finger rows, the cross-coupled switch quad, the output cascode pair, a CMOS pair in two rings, columns of ringed rows joined on metal3, the stack and the drivers of a current cell at any weight, the common-centroid current-source array with its dummy ring, guard rings and a guard ring check. The block's transient testbenches run on the schematic too. The stacks and the drivers of the five current cells and the bias branch are laid out as columns and signed off against their schematics, each on its own (doc/cell_layout.md). layout/mixdac.tcl assembles the block from those parts and passes drc and lvs against the block schematic (Block layout), but its extracted netlist fails the SFDR and LO feedthrough rows at every corner. The specification's rows still run on the schematic, the hand-over views are still to come, and every part not built yet is listed in `signoff/pending`.

## Setting up

The project needs these tools on the PATH, as on the team's `chip` machines: Magic 8.3 with the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`), netgen, xschem, ngspice, KLayout with its Python module, GNU make, and `signoff`, the sign-off command. `signoff` is a tool the project needs and does not carry: it runs the kit's DRC in KLayout and Magic, LVS, extraction and the specification's testbenches. Only a last line of `SIGNOFF PASS` means the design is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

```sh
make        # build every case in tests/cases and every cell layout in layout/ (build/gds, build/mag, build/spice) and export the schematics (build/xschem)
make test   # unit tests, the ring check, the layout views, one cell operating point, the own-netlist check of the source array, then signoff run signoff/gazlay.toml, then print signoff/pending
make views  # rewrite the committed layout views in tests/views after an intended layout change
make study  # the cell study: ten testbenches at five corners, then doc/cell_study_results.md
make records256  # the tran bench with 256-sample records at tt (one tone, then two), figures to doc/records256.md; about half an hour on two cores
make rc     # our own RC netlists of the layout cells and src_dac (build/rc), extracted by Magic and reduced (see Own RC netlists)
make array-op   # the source array at full scale on signoff's RC extraction of src_dac: cell currents and every unit source voltage
make check-rc   # our own RC netlist of src_dac (make rc) against signoff's full one, cell currents within 0.1 % and sources within 0.3 mV
```

CI runs `.ci/run`, which checks the tools, installs what is missing (a Python venv in `.venv` with `klayout`, `pytest` and `pytest-xdist`, which spreads the Python tests over the cores) and calls `make test`.

## Using the generators

Load the package in Magic, started with the kit's `sky130A.magicrc`, and call a generator with a cell name and options:

```tcl
lappend auto_path /path/to/gazlay/gazlay
package require gazlay
gazlay::output build/spice
gazlay::quad quad_msb -device nfet_01v8 -w 8 -l 0.15 -fingers 2 -pattern ABCDDCBA
```

| Proc | Cell | Devices |
|---|---|---|
| `gazlay::mos` | a row of fingers on one diffusion, devices interleaved by the pattern | nfet_01v8, pfet_01v8, nfet_g5v0d10v5, pfet_g5v0d10v5 |
| `gazlay::quad` | cross-coupled switch quad M4 to M7 | nfet_01v8 |
| `gazlay::cascode` | matched output cascode pair M8 and M9 on a common gate VC | nfet_g5v0d10v5 |
| `gazlay::cmos` | a pfet row in its n-well ring above an nfet row in its substrate ring, an inverter unless `-nets` says otherwise | pfet_01v8 and nfet_01v8 |
| `gazlay::column` | ringed rows stacked bottom to top, the nets they share joined on metal3 straps | the rows' own |
| `gazlay::stack` | the stack of a DAC current cell (source cascode, data switches, bleeds, LO quad, output cascodes) as a column of five ringed rows, sized by its weight | nfet_01v8 and nfet_g5v0d10v5 |
| `gazlay::drivers` | data latch, data NANDs and LO NANDs of one current cell as a column of nine rows, the NANDs sized from `-wsw` and `-wlo` | pfet_01v8 and nfet_01v8 |
| `gazlay::csarray` | common-centroid current-source array from a 2-D map, with rings of dummy units, row taps, and one drain bus per source | nfet_g5v0d10v5 |
| `gazlay::centroid` | the centroid offset and second moments of every source of a map, and the worst source | none, a report |
| `gazlay::dacmap`, `gazlay::daccounts` | the DAC's 16 x 17 source map and its unit counts | none |
| `gazlay::ring` | a substrate (p+) or n-well (n+) guard ring around a cell drawn by gazlay | taps only |
| `gazlay::output` | sets the folder for the netlists | |

| Option | Meaning | Default |
|---|---|---|
| `-device` | kit device name | required for `mos`, `nfet_01v8` for `quad`, `nfet_g5v0d10v5` for `cascode` |
| `-w` | width of one finger in um | required |
| `-l` | gate length in um | required |
| `-fingers` | fingers per device | 1 |
| `-pattern` | one letter per finger, left to right | `A` repeated, `ABCD` repeated for the quad |
| `-counts` | `csarray` and `centroid`: letter to unit count; a map that differs is refused | none |
| `-dummies` | `csarray` only: rings of dummy units around the core | 1 |
| `-nets` | `mos`: letter to `{drain gate source}`; `cmos`: `p` and `n` to `{drain gate source}` | `D G S` for one device, `D<letter> G<letter> S` for several; `{p {OUT IN VDD} n {OUT IN VSS}}` |
| `-wp`, `-wn` | `cmos` only: finger widths of the pfet and the nfet | required |
| `-ring` | `auto`, `substrate`, `nwell` or `none` | `auto`, the kind the device's body needs |
| `-reach` | row procs: the x in um, from the left edge of the diffusion, out to which every bus runs | 0, buses end 0.2 um past the row |
| `-rows` | `column` only: `{CELL MAP CELL MAP ...}`, rows bottom first, each map renaming the row's ports as `{port net ...}` | required |
| `-ports` | `column` only: the column's ports, labelled in this order | required |
| `-gap` | `column` only: um between the outer edges of neighbouring rings, 1.0 at least | 1.0 |
| `-units` | `stack` only: the cell's weight in source units, 1 to 64; the source cascode is that many fingers of 2.5 um | required |
| `-wsw`, `-wlo`, `-wcas` | `stack`: total widths in um of each data switch, each quad switch and each output cascode; `drivers` (`-wsw` and `-wlo`, required): the cell's data switch and LO quad widths, which size the NANDs | `-units`, `-units`, 1.25 times `-units` |

Note that `-w` is the width of one finger, so a device has a total width of `w` times `fingers`, and the netlist writes it as `W=w m=fingers`. A pattern holds one letter per device (A to D for M4 to M7 in the quad) and exactly devices times fingers letters, each letter equally often. Neighbouring fingers share a source/drain strip wherever they have a net in common; otherwise the diffusion is broken.

The quad's devices and ports:

| Device | Letter | Drain | Gate | Source |
|---|---|---|---|---|
| M4 | A | P | LOP | A |
| M5 | B | N | LON | A |
| M6 | C | N | LOP | B |
| M7 | D | P | LON | B |

An array map is a list of rows, top row first, with one character per unit: a letter A to Z for a source and `.` for a dummy. A map with an empty row, rows of unequal length or another character is refused, and so is one whose unit counts differ from `-counts`. The array's ports are G, one drain port D<letter> per source on a metal2 bus along the bottom edge, and VSS. doc/source_array.md describes the DAC's array.

The cascode pair has M8 (A) from SP to OUTP and M9 (B) from SN to OUTN, both gated by VC. The two devices share no source or drain, so each run of one letter gets its own island of diffusion.

Every shape is placed on the 5 nm grid. A gate contact is centred on its finger, or half a grid step left of centre where the length is an odd number of steps, and the array's drain vias sit the same way on odd widths. The drawing layer refuses any box with an edge off the grid, so an error in a generator stops the call instead of leaving Magic to move the edge and drop a contact from the GDS.

A pfet row always carries its own n-well, 0.18 um round its diffusion (0.33 um for pfet_g5v0d10v5) and at least 0.84 um wide. Drawn with `-ring none`, the row still ties that well. An n-tap strip with contacts, local interconnect and metal1 runs 0.6 um under its lowest bus, where the bottom side of a ring would be, and the well is stretched down over it. The body port (VDD, or VDDA for the 5 V pfet) is labelled on the strip's metal1 and stays in the netlist as the body port, so the lone row is clean on Magic's full rules. The strip is not a guard ring, though, and the row is still meant to go inside an n-well ring (`gazlay::ring -type nwell`), where the strip becomes one more tap inside the ring. An nfet row drawn with `-ring none` gets no tap and needs a ring round it.

Every bulk goes to the ring, which is on the row's body net: VSS for the substrate ring, VDD for the n-well ring of pfet_01v8 and VDDA for that of pfet_g5v0d10v5. The ring's port, its marks and the netlist all name that net. Ports are labelled on metal2 buses (drain and source nets below the row, gate nets above it) and on the metal1 ring. A terminal on the body net (a source on VSS, for example) has its bus carried out to the ring and dropped onto it with a via, and is not a separate port. A device with both drain and source on the body net is a MOS capacitor, with its gate as the plate (`-nets {A {VSS IREF VSS}}` on nfet_g5v0d10v5), and is allowed. Drain and source on one net that is not the body are refused. A net that is both a gate and a source or drain in the row (a diode, such as a mirror's reference device) gets a metal1 riser just right of the row, from its source/drain bus up to its gate bus, and the buses of such a row run past the risers. In `cmos` the nets that both rows use are joined by metal3 straps, where they are labelled.

`gazlay::column` generalises the pair to any number of rows already drawn by the row procs in the same session. Each row's ports are renamed to the column's nets by its map, so a quad's P, N, A, B, LOP and LON can become sp, sn, a, b, lopi and loni:

```tcl
gazlay::column stack -rows {stack_sw {} stack_quad {P sp N sn A a B b LOP lopi LON loni}} -ports {sp sn DP DN lopi loni VSS}
```

A net of two or more rows, ring supplies included, gets one metal3 strap from its lowest row to its highest. The strap lands with via2 on each row's metal2 bus of that net, or through via1, a metal2 pad and via2 on the ring's metal1 where the net is the row's body. Straps sit side by side from the left end of the buses, and two straps whose rows do not overlap share a track. A row whose buses end short of its straps is refused with the `-reach` it needs. Ports are labelled on their strap, on the one row's bus label, or on the ring's port box, and a net that is not a port gets no label.

A bad call stops with a message that starts with the proc's name and leaves neither a cell nor a netlist behind. That covers an unknown device (for example `nokit`), a width or length under the device's minimum or off the 5 nm grid, zero fingers, and a pattern with the wrong letters, the wrong number of slots or unbalanced counts. The drivers refuse a NAND width that splits into no four, two or one fingers of at least 0.42 um on the grid. A column also refuses a row that gazlay did not draw as a row or that has no ring, a row given twice, an odd `-rows` list, a map key that is not a port of its row, a map that puts two ports of one row on one net, a bad net name, and a port that no row has.

## Guard ring check

The sign-off does not look at guard rings, so `checks/rings.py` (KLayout Python) does, on the GDS that Magic writes. A ring passes when its tap is one closed loop at least 0.29 um wide with contacts covered by local interconnect on the band along each side of its hole, is joined through the metals to a port labelled with its supply, and surrounds device diffusion. A p+ ring takes VSS, and an n+ ring in n-well takes VDD or VDDA, whichever its marks name. The cell passes when every device diffusion lies inside a ring of its kind and every p+ device shares its n-well with its ring's tap. Inside a closed ring only a plain rectangle of tap counts as a tap strip, as in the source array, and any other open tap fails as a cut ring.

Every ring that gazlay draws is marked: its supply name is written as a label on the li1 of each side, in the middle of the side and over the tap. A tap that carries a mark is judged as a ring wherever it lies, so a ring cut into plain rectangles (two opposite sides taken out, or all four corners cut) fails even inside another ring. The mark names the net the ring is already on and adds no shape, and every case passes the sign-off's drc and lvs with it. The check does not take a mark as a net name, and the supply must still reach the ring through the metals. It does take the mark as the supply the ring must be on, so an n-well ring marked VDDA and joined to VDD fails, and so does a mark that is no supply of its kind of ring or sides that name two supplies. A tap strip inside a ring must be on its host's supply. A layout drawn by hand carries no marks. Inside a closed ring the check then cannot tell the pieces of a cut ring from tap strips, and tests/test_rings.py keeps the two unmarked cut rings as expected failures for that reason.

The check prints one line per ring and ends with `rings: pass (N files)` or `rings: FAIL`, exiting non-zero on any failure. That includes a missing or unreadable file, a cell that is referenced but not defined in the file, tap or diffusion under both implants or neither, and a shape on a layer outside this list:

| Layers | Use |
|---|---|
| nwell 64/20, diff 65/20, tap 65/44, licon 66/44, li1 67/20, mcon 67/44, met1 68/20, via 68/44, met2 69/20, via2 69/44, met3 70/20, nsdm 93/44, psdm 94/20, labels 67/5, 68/5, 69/5, 70/5 | judged |
| poly 66/20, hvi 75/20, npc 95/20, hvntm 125/20, nwell label 64/5, pins 64/16, 68/16, 69/16, 70/16 | known, not judged |

`make check-rings` runs it on every case but row_pfet_bare, and on the layouts in layout/. That row is drawn with `-ring none` on purpose, and its only tap is the strip that ties its well, so the check refuses it for having no guard ring. That is the right verdict for a row that is meant to go inside a ring. The check's tests show the refusal and its reasons, and ring_pfet_l235 checks the same kind of row inside its ring. `tests/faults/ring_segment.patch` cuts one side of a case's ring, and the sign-off's faults check shows that `make check-rings` fails on that copy.

## Layout views

For every case, `tests/views/NAME.txt` holds a small text view of the layout: per GDS layer the number of merged polygons, their area and bounding box, and the labels. `scripts/layout_view.py` writes them from the built GDS, and `make test` compares them with fresh ones (`make check-views`), so a change to the generators shows up as a diff. After an intended change, `make views` rewrites them and the diff is committed with the change.

## Cell study

The current cell, its latch and buffers, and the bias branch are in xschem/ (see xschem/README.md), and the ten testbenches of the study in benches/. `scripts/export_schematics.sh` netlists the testbenches with the kit's xschemrc, and `scripts/run_bench.sh` runs one deck at one corner of the specification in its own folder under build/study, with one ngspice thread. It fails on any ngspice error, a figure that is not a number, or a deck that prints none. `make study` runs all of them and writes doc/cell_study_results.md.

## The block schematic and its dc testbench

xschem/mixdac.sch holds the nineteen cells, the bias branch and the source array (xschem/src_dac.sch), and scripts/block_schematics.tcl writes both from the DAC's unit counts. `scripts/export_schematics.sh` netlists the block after the testbenches and flattens it with `scripts/flatten_netlist.py` into build/xschem/mixdac.spice, the netlist the sign-off simulates until the layout exists. The dc testbench, benches/dc.sch, walks the block through 21 states with one `dc` sweep and computes full scale, INL, DNL and the carry from code 127 to 128. doc/mixdac.md explains the bench, its run times and its results.

## The block's ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| OUTP, OUTN | output | 3.3 V | differential current outputs, 50 ohm to VDDA each |
| B[3:0] | input | 1.8 V | binary LSB data |
| T[14:0] | input | 1.8 V | thermometer MSB data, T[k] high for an MSB code above k |
| CLK | input | 1.8 V | sample clock. The data latch is transparent while CLK is high, so every data input must be stable from 100 ps before the rising edge until the falling edge (setup 100 ps, hold 0 ps). Launch data on the falling edge. Setup 100 ps holds on the schematic; the laid-out driver cells need more and fail it (drivers_msb, extracted and loaded by the extracted cell_msb). |
| LOP, LON | input | 1.8 V | complementary LO at twice the sample rate |
| IREF | input | 3.3 V | 125 uA reference current into the block |
| VDDA | supply | 3.3 V | output and bias supply |
| VDD | supply | 1.8 V | driver supply |
| VSS | ground | | common ground and substrate |

On the schematic, the setup and hold times carry margin over the worst values of bench cell_timing at the five corners (setup 78 ps at ss_cold for the 16-unit cell, hold -12 ps at ff_hot for the four-unit cell), from `make study` at commit 1c15c97 on 2026-12-20 (Cell study, Latch timing). A run of the whole block with every data input valid only from 100 ps before the rising edge to the falling edge, and complemented outside, held all 608 bits of the record at ss_hot, ff_hot, ss_cold and ff_cold, with every data-switch gate at least 0.886 V from mid-rail (`scripts/latch_limits.sh` at commit dddb411 on 2026-12-20, as described in The mixing DAC on the schematic, Latch timing at the limits). In cell_timing the outputs change 141 to 264 ps after the rising edge of CLK, depending on corner and cell size.

## The transient testbenches

benches/tran.sch powers the block up from zero in the order of the tile (VDDA, then IREF, then VDD), holds it static and runs the first five samples of LO, CLK and data. It then starts again from the operating point at the held levels and plays a full-scale tone at bin 3 of a 32-sample record with the LO running, at a finer step. LO and CLK reach the block through two inverters of real devices in the testbench. The switch-voltage figure vds_max_v is the largest drain-source voltage of every 1.8 V device of the block (798) over both parts, and the log names the device and the time. benches/twotone.sch plays two tones at bins 9 and 11 of 128 samples at tt, starting at the record. It is written from benches/tran.sch by `scripts/record_benches.tcl`, which also writes the 256-sample records of `make records256` and chooses each code table's phase so that its mean is exactly mid-scale. `cace/scripts/spectrum.py` computes SFDR, LO feedthrough and IM3 from the recorded output, with the ideal figures of the code table at the bench's own data timing, and signoff calls it after each tran and twotone run. Two faults of the sign-off guard the block: one MSB cell's source units drawn 20 % wider must fail inl_yield, and the output cascode gates tied to VDDA must fail switch_vds. `scripts/tran_steps.sh` runs the step study of the tran bench, and `scripts/latch_limits.sh` runs its record with the data held only from setup to hold. doc/mixdac.md describes the benches and their results.

## Repository

| Path | Contents |
|---|---|
| gazlay/ | the Tcl package: rule table, argument checks, row and ring drawing, the row primitive engine, netlist writer, one file per primitive |
| tests/cases/ | one generator call per file, built by `make` and signed off |
| layout/ | the DAC's cell layouts, one gazlay script per cell, built by `make` and signed off, and the block, mixdac.tcl, which places and wires them |
| tests/ | tcltest files, run in batch Magic, and pytest files, both run by `make unit` |
| tests/views/ | committed text views of the case layouts, written by scripts/layout_view.py |
| tests/faults/ | deliberate test-bug patches for the sign-off's faults check |
| checks/ | the guard ring check |
| scripts/ | the batch Magic driver that builds one case, the layout view writer, the block schematic generator, the schematic export and netlist flattener, the bench runner and the study report, the array's device map, operating point and own-netlist check |
| xschem/ | schematics and symbols of the block, the source array, the cell, latch, inverter, NAND, bias branch and mismatch unit, and the walk block of the dc testbench |
| benches/ | xschem testbenches of the cell study and the block's dc testbench |
| signoff/ | gazlay.toml, the locked limits copy and pending |
| doc/ | design notes and the design review record |
