gazlay::quad quad_interdigit -device nfet_01v8 -w 4 -l 0.15 -fingers 2 -pattern ABCDABCD
