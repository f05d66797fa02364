# Current cell stack, weight 16: units 16, wsw 16, wlo 16, wcas 20

# drain and source named the other way round so that the CS bus runs lowest, at the bottom edge
gazlay::mos cell_msb_sc -device nfet_g5v0d10v5 -w 2.5 -l 0.5 -fingers 16 -nets {A {CS VBC x}}
gazlay::mos cell_msb_sw -device nfet_01v8 -w 2 -l 0.15 -fingers 8 -pattern ABBAABBAABBAABBA \
    -nets {A {a DP x} B {b DN x}}
gazlay::mos cell_msb_bleed -device nfet_g5v0d10v5 -w 8 -l 4 -fingers 1 -pattern CABD \
    -nets {A {a VBS VSS} B {b VBS VSS} C {sp VBS VSS} D {sn VBS VSS}}
gazlay::quad cell_msb_quad -w 2 -l 0.15 -fingers 8 -pattern ABCDDCBAABCDDCBAABCDDCBAABCDDCBA
gazlay::cascode cell_msb_casc -w 2.5 -l 0.5 -fingers 8 -pattern ABBAABBAABBAABBA

gazlay::column cell_msb -rows {
    cell_msb_sc {}
    cell_msb_sw {}
    cell_msb_bleed {}
    cell_msb_quad {P sp N sn A a B b LOP LOPI LON LONI}
    cell_msb_casc {SP sp SN sn}
} -ports {OUTP OUTN CS VBS VBC VC DP DN LOPI LONI VSS}
