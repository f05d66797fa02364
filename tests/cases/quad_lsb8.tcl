gazlay::quad quad_lsb8 -device nfet_01v8 -w 4 -l 0.15 -fingers 2 -pattern ABCDDCBA
