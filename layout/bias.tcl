# Bias branch: reference cascode, mirrors for VBC and VC, and their decoupling

# MCS (40 fingers) takes two rows, MCB and MCC one each
gazlay::mos bias_cs1 -device nfet_g5v0d10v5 -w 20 -l 4 -fingers 20 -nets {A {VSS IREF VSS}}
gazlay::mos bias_cs2 -device nfet_g5v0d10v5 -w 20 -l 4 -fingers 20 -nets {A {VSS IREF VSS}}
gazlay::mos bias_cb -device nfet_g5v0d10v5 -w 20 -l 4 -fingers 20 -nets {A {VSS VBC VSS}}
gazlay::mos bias_cc -device nfet_g5v0d10v5 -w 20 -l 4 -fingers 20 -nets {A {VSS VC VSS}}

gazlay::mos bias_mn -device nfet_g5v0d10v5 -w 4 -l 4 -fingers 8 -nets {A {pd IREF VSS}}
gazlay::mos bias_rc -device nfet_g5v0d10v5 -w 2.5 -l 0.5 -fingers 8 -nets {A {IREF VBC NR}}
gazlay::mos bias_q -device nfet_g5v0d10v5 -w 1.25 -l 1.5 -fingers 2 -nets {A {VBC VBC VSS}}
gazlay::mos bias_v -device nfet_g5v0d10v5 -w 2 -l 1 -fingers 2 -pattern ABBA -nets {A {VC VC vm} B {vm vm VSS}}

# MP1 (A) and MP2 (B) on either side of the diode MP0 (C)
gazlay::mos bias_p -device pfet_g5v0d10v5 -w 2 -l 1 -fingers 2 -pattern ABCCBA \
    -nets {A {VBC pd VDDA} B {VC pd VDDA} C {pd pd VDDA}}

gazlay::column bias -rows {
    bias_cs1 {} bias_cs2 {} bias_mn {} bias_rc {} bias_cb {} bias_q {} bias_cc {} bias_v {} bias_p {}
} -ports {IREF NR VBC VC VDDA VSS}
