gazlay::quad quad_f3 -device nfet_01v8 -w 4 -l 0.15 -fingers 3 -pattern ABCDDCBAABCD
