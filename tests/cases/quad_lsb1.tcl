gazlay::quad quad_lsb1 -device nfet_01v8 -w 1 -l 0.15 -fingers 1 -pattern ABCD
