# Cell schematics

The mixing DAC cell and its bias branch are drawn here in xschem with the sky130 kit symbols. One schematic and one symbol are kept per subcircuit, and the testbenches of the cell study and of the block are in `../benches`. doc/cell_study.md explains the design and its results.

The cell steers one binary-weighted current. Its unit sources sit in the shared common-centroid source array, so the cell starts at the source cascode MSC, whose source is the port CS. The data switches M2 and M3, driven by the latch outputs dp and dn, then pass the current to the LO quad M4 to M7, which crosses it onto sp and sn. The output cascodes M8 and M9 carry it to OUTP and OUTN. Four single units (MBA, MBB, MBP, MBN) hold a small current on a, b, sp and sn. The bias branch makes the cascode gate voltages VBC and VC. Its reference cascode MRC passes IREF to the port NR, where the eight reference units of the source array sink it and set VBS.

The data drivers and the LO buffers are cross-coupled NAND pairs. Each output falls only after the other has risen, so the data switches and the LO quad make before they break.

## Subcircuits

| Schematic | Pins, in SPICE order | Parameters (default) | Contents |
|---|---|---|---|
| `inv` | A Y VDD VSS | wp (1), wn (0.5) | XP pfet_01v8, and XC and XN nfet_01v8 of width wn in series from Y, XC's gate on VDD, L=0.15 |
| `nand` | A B Y VDD VSS | wp (1), wn (1) | XPA pfet_01v8 of width wp, XPB of 0.42 um, XNC, XNB and XNA nfet_01v8 of width wn in series from Y, XNC's gate on VDD, L=0.15 |
| `latch` | D CLK DP DN VDD VSS | wdp (2), wdn (1) | clock inverter Xck (wp 0.84, wn 0.84) and data inverter Xdb (wp 1.26, wn 1.26), transmission gates XNt1, XPt1, XNt2, XPt2, weak pair XPk1, XNk1, XPk2, XNk2 (L=0.5) with the cascodes XNc1 and XNc2 (0.42 um, gate on VDD) above XNk1 and XNk2, output NANDs Xdp and Xdn, cross-coupled |
| `cell` | OUTP OUTN D CLK LOP LON CS VBS VBC VC VDD VSS | units (16), wsw (16), wlo (16), wcas (20) | the stack Xstack and the drivers Xdrivers, see below |
| `stack` | OUTP OUTN CS VBS VBC VC DP DN LOPI LONI VSS | units (16), wsw (16), wlo (16), wcas (20) | XMSC, XM2 to XM9 and the bleeds XMBA, XMBB, XMBP, XMBN: the cell's part from CS to the outputs, drawn as the layout cells cell_msb and cell_b8 to cell_b1 |
| `drivers` | D CLK LOP LON DP DN LOPI LONI VDD VSS | wsw (16), wlo (16) | the latch Xlatch and the LO buffers Xlop and Xlon, drawn as the layout cell drivers_msb |
| `bias` | IREF NR VBC VC VDDA VSS | none | XMRC, XMN1, XMP0, XMP1, XMQ, XMP2, XMV1, XMV2, and the decoupling capacitors XMCS (on IREF, which is VBS), XMCB (VBC) and XMCC (VC), nfet_g5v0d10v5 gates of W=20 L=4 with mult 40, 20 and 20 |
| `unit` | D G S | none | two nfet_g5v0d10v5 fingers XFA and XFB, W=8 L=4, in parallel, for `unit_mm` |
| `src_dac` | G DA to DO, DR, DW to DZ, VSS | none | the source array, one nfet_g5v0d10v5 (W=8 L=4) per unit finger, written by scripts/block_schematics.tcl |
| `mixdac` | OUTP OUTN B[3:0] T[14:0] CLK LOP LON IREF VDDA VDD VSS | none | the block: bias branch, nineteen cells and the array, written by scripts/block_schematics.tcl |
| `walk` | B[3:0] T[14:0] SEL VDD VSS | none | testbench only: drives the data inputs of the dc testbench from one selector |
| `step` | OUT SEL VDD VSS | on (0.5), off (19.5) | testbench only: OUT is high while on < SEL < off, through four ideal switches |

The tran and twotone testbenches (benches/tran.sch, benches/twotone.sch) drive the block from plain sources whose waveforms the control block writes with `alter`, so they need no testbench-only subcircuit.

In the cell the NAND's output rises through A, so the pull-up on B is minimum width. It only holds the output while both inputs are high. Held that weakly, the output is pulled above VDD at an input edge through the pull-up's gate-drain capacitance, so the pull-down has a cascode XNC with its gate on VDD. XNB and XNA then never see more than VDD less a threshold. The inverters and the latch keepers have the same cascode, and the NAND nfets are 1.5 times as wide as they were with two in series, so that the three pull down about as hard.

Kit devices are placed with `name=MSC` and `spiceprefix=X`, so they netlist as `XMSC`. The cell is the stack (instance Xstack) and the drivers (instance Xdrivers), the two parts that are drawn as separate layout cells. The testbenches probe inside the cell by these names, for example `@m.xc.xstack.xmsc.msky130_fd_pr__nfet_g5v0d10v5[vdsat]` or `v(xc.xdrivers.xlatch.q)`, by the stack's internal nets (`xc.xstack.x` and likewise a, b, sp and sn), and by the nets between the two parts, dp, dn, lopi and loni (`xc.dp`). The latch keeps q, qb, clkb, db, k1 and k2, the NAND its stack nodes c and m, the inverter c, and the bias keeps pd and vm. Every device pin carries a net label on a short wire, so a net is renamed by editing its labels.

Each testbench draws the sources that the source array will provide. For a cell of `units` units it places one nfet_g5v0d10v5, W=8 L=4 with mult of twice `units`, gate on vbs, drain on the cell's CS net and source on ground. For the bias it places the reference MR, W=8 L=4 mult=16, gate on vbs, drain on the bias's NR net and source on ground. The testbenches name these `MS` (net cs), `MSL` for a second cell (net csl) and `MR` (net nr), and probe them at the top level, for example `@m.xms.msky130_fd_pr__nfet_g5v0d10v5[vdsat]`.

## Cell parameters

The one cell schematic serves the MSB cell and the four binary cells. Widths are in um.

| Cell | units | wsw | wlo | wcas |
|---|---|---|---|---|
| MSB (symbol default) | 16 | 16 | 16 | 20 |
| binary 8 | 8 | 8 | 8 | 10 |
| binary 4 | 4 | 4 | 4 | 5 |
| binary 2 | 2 | 2 | 2 | 2.5 |
| binary 1 | 1 | 1 | 1 | 1.25 |

The parameters set these sizes inside the cell:

| Devices | Size |
|---|---|
| MSC | W={2.5*units} L=0.5 |
| M2, M3 | W={wsw} L=0.15 |
| M4, M5, M6, M7 | W={wlo} L=0.15 |
| M8, M9 | W={wcas} L=0.5 |
| MBA, MBB, MBP, MBN | W=8 L=4 |
| Xlatch | wdp={max(wsw/2,1)}, wdn={max(3*wsw/16,0.63)} |
| Xlop, Xlon (nand) | wp={max(3*wlo/4,0.42)}, wn={max(3*wlo/8,0.63)} |
| source (in the array, on CS) | W=8 L=4, m={2*units} |

xschem passes symbol parameters through the symbol's `template` and `format`. The cell symbol has `template="name=x1 units=16 wsw=16 wlo=16 wcas=20"` and `format="@name @pinlist @symname units=@units wsw=@wsw wlo=@wlo wcas=@wcas"`. Every `@` parameter of the format is written on the `.subckt` line with its template value as the default, and an instance writes its own values on the `X` line:

```
.subckt cell OUTP OUTN D CLK LOP LON CS VBS VBC VC VDD VSS  units=16 wsw=16 wlo=16 wcas=20
Xl outpl outnl d clk lop lon csl vbs vbc vc vdd 0 cell units=1 wsw=1 wlo=1 wcas=1.25
```

Inside the schematic a device attribute is typed as an expression in braces (`W={wsw}`). xschem stores it escaped as `W=\{wsw\}` in the `.sch` file and writes it unchanged into the netlist, where ngspice evaluates it. The latch and the inverter pass their sizes in the same way.

## Testbenches

Each testbench places the `bias` and `cell` symbols (or `unit` in `unit_mm`) with their unit sources, the sources from xschem's `devices` library, and its `.param` and `.control` text in `code_shown` blocks. The `.param` block is placed in the deck header. Ground is the net `0`. The decks carry no model line, because the runner adds the corner.

| Testbench | Stimulus |
|---|---|
| `cell_op` | MSB cell operating point, LO and CLK held high, data high |
| `cell_latch` | data-switch gates with CLK held high, then clocked at 196 MHz |
| `cell_stress` | VDDA up with IREF and VDD at 0, then IREF, then VDD, then LO and data running |
| `cell_stress_vchigh` | the same sequence with the cell's VC tied to VDDA |
| `cell_lo` | LO at 392 MHz with 50 ps edges and data held high |
| `cell_data` | data toggling at 196 MHz with LO held |
| `cell_edges` | MSB cell and a one-unit cell, LO at 392 MHz with 50 ps edges and LOP, then LON, 15 ps late, then data toggling every sample with 100 ps edges |
| `cell_power` | MSB cell and a one-unit cell with LO at 392 MHz and data toggling every sample |
| `unit_mm` | 40 units mirrored from one reference unit fed IREF/8 |

## Export

```sh
scripts/export_schematics.sh build/xschem
```

For every `benches/*.sch` the script runs

```sh
xschem -q -x -s --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
    -o build/xschem -N cell_op.spice --command 'xschem netlist' benches/cell_op.sch
```

and writes `build/xschem/NAME.spice` with the xschem log beside it. The kit symbols' default format is used, so every device carries the kit's junction area and perimeter expressions. The script exits non-zero if xschem fails, if no netlist is written, if a symbol is missing, or if the `.subckt` of a placed project symbol (`cell`, `bias`, `unit`) is not in the deck, because xschem itself returned 0 for a missing symbol in a trial. It also fails a testbench whose `cell` has no source device (an nfet_g5v0d10v5 with its source on ground) draining its CS net, or whose `bias` has none on NR, since such a deck runs without current in the cell. An empty or unwritable `HOME` is replaced by a temporary one, because xschem needs `~/.xschem`. The first line of each deck is xschem's `** sch_path:` title line, and `scripts/run_bench.sh` puts the corner's model lines after it.

`xschem/xschemrc` sources the kit's xschemrc from `$PDK_ROOT` and adds this folder to the symbol path, so the benches find `cell.sym`, `bias.sym` and `unit.sym`. To open a schematic, run `xschem --rcfile xschem/xschemrc benches/cell_op.sch`.

## Check against the sizing netlist

The circuit was sized with a hand-written SPICE netlist before it was drawn. When the drawing was finished, netgen compared the exported `inv`, `latch`, `bias` and `unit` subcircuits with that netlist, and `cell` flattened with numeric sizes for the MSB and the 8, 4, 2 and 1 unit cells. All matched uniquely. With the kit's `lvs_format` (W, L and m only, as the hand netlist had) every figure of the eight testbenches at tt was printed identically from both netlists, 65 figures in all. The same comparison failed, as it should, with the gate of M6 moved to the wrong LO net. The hand netlist is not kept, since the schematics replace it. The study itself runs with the default format, whose junction capacitances move the transient figures (for example `sp_settle_ns` at tt from 0.090 to 0.121 ns and `a_dip_v` from 0.160 to 0.125 V). This comparison was made on the first drawing, with the sources and the reference units inside the cell and the bias, and inverters as data drivers and LO buffers. It has not been repeated since.

## Files

| File | Contents |
|---|---|
| `inv.sch`, `nand.sch`, `latch.sch`, `cell.sch`, `bias.sch`, `unit.sch` | schematics |
| `src_dac.sch`, `mixdac.sch` and their symbols | the array and the block, written by scripts/block_schematics.tcl |
| `walk.sch`, `step.sch` | the dc testbench's data drivers, never part of the block |
| `*.sym` | symbols, pins in SPICE order |
| `xschemrc` | kit setup and the project symbol path |
| `../benches/*.sch` | the ten testbenches of the cell study and the block's dc, tran and twotone testbenches |
| `../scripts/export_schematics.sh` | the export |
