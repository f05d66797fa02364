# Bias branch layout

The bias branch (subcircuit `bias` in xschem/bias.sch) is drawn by layout/bias.tcl as a `gazlay::column` of nine rows, each of one device type and one gate length in its own guard ring. The eight nfet rows sit in substrate rings on VSS, and the pfet row sits at the top in an n-well ring on VDDA, so only one n-well edge faces a substrate ring. Every total width equals the schematic's W times its mult, so the layout also matches the schematic after netgen merges parallel devices.

| Row, bottom first | Devices | Device | W per finger x fingers | L |
|---|---|---|---|---|
| bias_cs1, bias_cs2 | MCS, 20 fingers in each row | nfet_g5v0d10v5 capacitor on IREF | 20 x 20 | 4 |
| bias_mn | MN1 | nfet_g5v0d10v5 | 4 x 8 | 4 |
| bias_rc | MRC | nfet_g5v0d10v5 | 2.5 x 8 | 0.5 |
| bias_cb | MCB | nfet_g5v0d10v5 capacitor on VBC | 20 x 20 | 4 |
| bias_q | MQ | nfet_g5v0d10v5 diode | 1.25 x 2 | 1.5 |
| bias_cc | MCC | nfet_g5v0d10v5 capacitor on VC | 20 x 20 | 4 |
| bias_v | MV1 (A), MV2 (B), ABBA | nfet_g5v0d10v5, both diodes | 2 x 2 | 1 |
| bias_p | MP1 (A), MP2 (B), MP0 (C), ABCCBA | pfet_g5v0d10v5 | 2 x 2 | 1 |

The three pfets share one row in ABCCBA, so the mirror outputs MP1 and MP2 sit on either side of the diode MP0 with a common centroid. The decoupling capacitors have drain, source and body on VSS and take most of the area. They are 20 um fingers because wider ones break the kit's latch-up rule LU.2 (n-diffusion within 15 um of a p-tap) in the middle of the row. A 20-finger row of 40 um fingers gave 13 LU.2 errors in Magic's full rules, and the generator does not check this rule.

IREF, VBC, VC and pd run between rows on metal3 straps over the left end of the rows, and a VSS strap lands on every substrate ring it crosses. vm stays inside bias_v. The ports are labelled in the order IREF NR VBC VC VDDA VSS: the four shared nets on their straps, NR on its bus in bias_rc and VDDA on the metal1 of the n-well ring.

The cell is 88.875 um wide and 139.025 um high (12356 um2). The four capacitor rows and bias_mn are the wide ones, and the other rows use a tenth of the width.

## Verification

`signoff run signoff/gazlay.toml --only drc,lvs -j 8` (signoff 1.6c) on commit 3b49d2f (2026-12-20) passed bias in drc (the kit's KLayout deck and Magic's full rules) and in lvs against the bias schematic, the flat netlist build/xschem/bias.spice that scripts/export_schematics.sh writes. On the commit that added the layout, lvs also passed against gazlay's own netlist, build/spice/bias.spice. `python3 checks/rings.py build/gds/bias.gds` passed all nine rings. A trial lvs run with the bias subcircuit of the exported schematic netlist (build/xschem/mixdac_hier.spice) as the schematic also matched, and with MCS's mult changed from 40 to 30 in that copy it failed on the width of XMCS (600 against 800 um), so the sizes are compared. Pex was not run.
