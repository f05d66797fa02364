# Current cell stack, weight 8: units 8, wsw 8, wlo 8, wcas 10

# drain and source named the other way round so that the CS bus runs lowest, at the bottom edge
gazlay::mos cell_b8_sc -device nfet_g5v0d10v5 -w 2.5 -l 0.5 -fingers 8 -nets {A {CS VBC x}}
gazlay::mos cell_b8_sw -device nfet_01v8 -w 2 -l 0.15 -fingers 4 -pattern ABBAABBA \
    -nets {A {a DP x} B {b DN x}}
gazlay::mos cell_b8_bleed -device nfet_g5v0d10v5 -w 8 -l 4 -fingers 1 -pattern CABD \
    -nets {A {a VBS VSS} B {b VBS VSS} C {sp VBS VSS} D {sn VBS VSS}}
gazlay::quad cell_b8_quad -w 2 -l 0.15 -fingers 4 -pattern ABCDDCBAABCDDCBA
gazlay::cascode cell_b8_casc -w 2.5 -l 0.5 -fingers 4 -pattern ABBAABBA

gazlay::column cell_b8 -rows {
    cell_b8_sc {}
    cell_b8_sw {}
    cell_b8_bleed {}
    cell_b8_quad {P sp N sn A a B b LOP LOPI LON LONI}
    cell_b8_casc {SP sp SN sn}
} -ports {OUTP OUTN CS VBS VBC VC DP DN LOPI LONI VSS}
