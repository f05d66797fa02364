gazlay::mos row_nfet5v_l05 -device nfet_g5v0d10v5 -w 4 -l 0.5 -fingers 2 -pattern ABBA
