# Cell schematics

The mixing DAC cell and its bias branch are drawn here in xschem with the sky130 kit symbols. One schematic and one symbol are kept per subcircuit, and the eight testbenches of the cell study are in `../benches`. doc/cell_study.md explains the design and its results.

The cell steers one binary-weighted current. Sources MSA and MSB (W=8 L=4, `units` fingers each) feed the source cascode MSC. The data switches M2 and M3, driven by the latch outputs dp and dn, then pass the current to the LO quad M4 to M7, which crosses it onto sp and sn. The output cascodes M8 and M9 carry it to OUTP and OUTN. Four single units (MBA, MBB, MBP, MBN) hold a small current on a, b, sp and sn. The bias branch sets VBS from IREF and makes the cascode gate voltages VBC and VC.

## Subcircuits

| Schematic | Pins, in SPICE order | Parameters (default) | Contents |
|---|---|---|---|
| `inv` | A Y VDD VSS | wp (1), wn (0.5) | XP pfet_01v8 and XN nfet_01v8, L=0.15 |
| `latch` | D CLK DP DN VDD VSS | wdp (2), wdn (1) | clock and data inverters Xck and Xdb, transmission gates XNt1, XPt1, XNt2, XPt2, weak pair XPk1, XNk1, XPk2, XNk2, output inverters Xdp and Xdn |
| `cell` | OUTP OUTN D CLK LOP LON VBS VBC VC VDD VSS | units (16), wsw (16), wlo (16), wcas (20) | current cell, see below |
| `bias` | IREF VBC VC VDDA VSS | none | XMR, XMRC, XMN1, XMP0, XMP1, XMQ, XMP2, XMV1, XMV2 |
| `unit` | D G S | none | two nfet_g5v0d10v5 fingers XFA and XFB, W=8 L=4, in parallel, for `unit_mm` |

Kit devices are placed with `name=MSA` and `spiceprefix=X`, so they netlist as `XMSA`. The testbenches probe inside the cell by these names, for example `@m.xc.xmsa.msky130_fd_pr__nfet_g5v0d10v5[vdsat]`, and by its internal nets x, cs, a, b, sp, sn, dp, dn, lopi and loni. The latch keeps q, qb, clkb and db, and the bias keeps nr, pd and vm. Every device pin carries a net label on a short wire, so a net is renamed by editing its labels.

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
| MSA, MSB | W=8 L=4, m={units} each |
| MSC | W={2.5*units} L=0.5 |
| M2, M3 | W={wsw} L=0.15 |
| M4, M5, M6, M7 | W={wlo} L=0.15 |
| M8, M9 | W={wcas} L=0.5 |
| MBA, MBB, MBP, MBN | W=8 L=4 |
| Xlatch | wdp={max(wsw/2,0.42)}, wdn={max(wsw/16,0.42)} |
| Xlop, Xlon | wp={max(wlo/2,0.42)}, wn={max(wlo/8,0.42)} |

xschem passes symbol parameters through the symbol's `template` and `format`. The cell symbol has `template="name=x1 units=16 wsw=16 wlo=16 wcas=20"` and `format="@name @pinlist @symname units=@units wsw=@wsw wlo=@wlo wcas=@wcas"`. Every `@` parameter of the format is written on the `.subckt` line with its template value as the default, and an instance writes its own values on the `X` line:

```
.subckt cell OUTP OUTN D CLK LOP LON VBS VBC VC VDD VSS  units=16 wsw=16 wlo=16 wcas=20
Xl outpl outnl d clk lop lon vbs vbc vc vdd 0 cell units=1 wsw=1 wlo=1 wcas=1.25
```

Inside the schematic a device attribute is typed as an expression in braces (`W={wsw}`). xschem stores it escaped as `W=\{wsw\}` in the `.sch` file and writes it unchanged into the netlist, where ngspice evaluates it. The latch and the inverter pass their sizes in the same way.

## Testbenches

Each testbench places the `bias` and `cell` symbols (or `unit` in `unit_mm`), the sources from xschem's `devices` library, and its `.param` and `.control` text in `code_shown` blocks. The `.param` block is placed in the deck header. Ground is the net `0`. The decks carry no model line, because the runner adds the corner.

| Testbench | Stimulus |
|---|---|
| `cell_op` | MSB cell operating point, LO and CLK held high, data high |
| `cell_latch` | data-switch gates with CLK held high, then clocked at 196 MHz |
| `cell_stress` | VDDA up with IREF and VDD at 0, then IREF, then VDD, then LO and data running |
| `cell_stress_vchigh` | the same sequence with the cell's VC tied to VDDA |
| `cell_lo` | LO at 392 MHz with data held high |
| `cell_data` | data toggling at 196 MHz with LO held |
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

and writes `build/xschem/NAME.spice` with the xschem log beside it. The kit symbols' default format is used, so every device carries the kit's junction area and perimeter expressions. The script exits non-zero if xschem fails, if no netlist is written, if a symbol is missing, or if the `.subckt` of a placed project symbol (`cell`, `bias`, `unit`) is not in the deck, because xschem itself returned 0 for a missing symbol in a trial. An empty or unwritable `HOME` is replaced by a temporary one, because xschem needs `~/.xschem`. The first line of each deck is xschem's `** sch_path:` title line, and `scripts/run_bench.sh` puts the corner's model lines after it.

`xschem/xschemrc` sources the kit's xschemrc from `$PDK_ROOT` and adds this folder to the symbol path, so the benches find `cell.sym`, `bias.sym` and `unit.sym`. To open a schematic, run `xschem --rcfile xschem/xschemrc benches/cell_op.sch`.

## Check against the sizing netlist

The circuit was sized with a hand-written SPICE netlist before it was drawn. When the drawing was finished, netgen compared the exported `inv`, `latch`, `bias` and `unit` subcircuits with that netlist, and `cell` flattened with numeric sizes for the MSB and the 8, 4, 2 and 1 unit cells. All matched uniquely. With the kit's `lvs_format` (W, L and m only, as the hand netlist had) every figure of the eight testbenches at tt was printed identically from both netlists, 65 figures in all. The same comparison failed, as it should, with the gate of M6 moved to the wrong LO net. The hand netlist is not kept, since the schematics replace it. The study itself runs with the default format, whose junction capacitances move the transient figures (for example `sp_settle_ns` at tt from 0.090 to 0.121 ns and `a_dip_v` from 0.160 to 0.125 V).

## Files

| File | Contents |
|---|---|
| `inv.sch`, `latch.sch`, `cell.sch`, `bias.sch`, `unit.sch` | schematics |
| `*.sym` | symbols, pins in SPICE order |
| `xschemrc` | kit setup and the project symbol path |
| `../benches/*.sch` | the eight testbenches |
| `../scripts/export_schematics.sh` | the export |
