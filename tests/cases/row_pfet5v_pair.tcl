gazlay::mos row_pfet5v_pair -device pfet_g5v0d10v5 -w 2 -l 1 -fingers 2 -pattern ABBA -nets {A {DA G VDDA} B {DB G VDDA}}
