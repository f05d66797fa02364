# Current cell stack, weight 2: units 2, wsw 2, wlo 2, wcas 2.5

# drain and source named the other way round so that the CS bus runs lowest, at the bottom edge
gazlay::mos cell_b2_sc -device nfet_g5v0d10v5 -w 2.5 -l 0.5 -fingers 2 -nets {A {CS VBC x}}
gazlay::mos cell_b2_sw -device nfet_01v8 -w 1 -l 0.15 -fingers 2 -pattern ABBA -reach 2.63 \
    -nets {A {a DP x} B {b DN x}}
gazlay::mos cell_b2_bleed -device nfet_g5v0d10v5 -w 8 -l 4 -fingers 1 -pattern CABD \
    -nets {A {a VBS VSS} B {b VBS VSS} C {sp VBS VSS} D {sn VBS VSS}}
gazlay::quad cell_b2_quad -w 1 -l 0.15 -fingers 2 -pattern ABCDDCBA
gazlay::cascode cell_b2_casc -w 1.25 -l 0.5 -fingers 2 -pattern ABBA

gazlay::column cell_b2 -rows {
    cell_b2_sc {}
    cell_b2_sw {}
    cell_b2_bleed {}
    cell_b2_quad {P sp N sn A a B b LOP LOPI LON LONI}
    cell_b2_casc {SP sp SN sn}
} -ports {OUTP OUTN CS VBS VBC VC DP DN LOPI LONI VSS}
