gazlay::quad quad_l655 -device nfet_01v8 -w 5.58 -l 0.655 -fingers 1 -pattern BCDA -ring substrate
