# Current cell stack, weight 1: units 1, wsw 1, wlo 1, wcas 1.25

# drain and source named the other way round so that the CS bus runs lowest, at the bottom edge
gazlay::mos cell_b1_sc -device nfet_g5v0d10v5 -w 2.5 -l 0.5 -fingers 1 -nets {A {CS VBC x}}
gazlay::mos cell_b1_sw -device nfet_01v8 -w 0.5 -l 0.15 -fingers 2 -pattern ABBA -reach 2.63 \
    -nets {A {a DP x} B {b DN x}}
gazlay::mos cell_b1_bleed -device nfet_g5v0d10v5 -w 8 -l 4 -fingers 1 -pattern CABD \
    -nets {A {a VBS VSS} B {b VBS VSS} C {sp VBS VSS} D {sn VBS VSS}}
gazlay::quad cell_b1_quad -w 0.5 -l 0.15 -fingers 2 -pattern ABCDDCBA
gazlay::cascode cell_b1_casc -w 0.625 -l 0.5 -fingers 2 -pattern ABBA

gazlay::column cell_b1 -rows {
    cell_b1_sc {}
    cell_b1_sw {}
    cell_b1_bleed {}
    cell_b1_quad {P sp N sn A a B b LOP LOPI LON LONI}
    cell_b1_casc {SP sp SN sn}
} -ports {OUTP OUTN CS VBS VBC VC DP DN LOPI LONI VSS}
