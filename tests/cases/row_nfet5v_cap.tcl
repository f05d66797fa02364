gazlay::mos row_nfet5v_cap -device nfet_g5v0d10v5 -w 20 -l 4 -fingers 3 -nets {A {VSS G VSS}}
