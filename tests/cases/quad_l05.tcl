gazlay::quad quad_l05 -device nfet_01v8 -w 4 -l 0.5 -fingers 2 -pattern ABCDDCBA
