gazlay::quad quad_msb -device nfet_01v8 -w 8 -l 0.15 -fingers 2 -pattern ABCDDCBA
