gazlay::mos row_pfet5v_mirror -device pfet_g5v0d10v5 -w 2 -l 1 -fingers 2 -pattern ABCCBA -nets {A {VBC pd VDDA} B {VC pd VDDA} C {pd pd VDDA}}
