gazlay::mos row_nfet5v_l1095 -device nfet_g5v0d10v5 -w 0.42 -l 1.095 -fingers 2 -pattern CBACBA
