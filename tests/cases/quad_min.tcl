gazlay::quad quad_min -device nfet_01v8 -w 0.42 -l 0.15 -fingers 1 -pattern ABCD
