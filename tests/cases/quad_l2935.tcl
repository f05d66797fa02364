gazlay::quad quad_l2935 -device nfet_01v8 -w 0.42 -l 2.935 -fingers 4 -pattern ACBCCDBBDBAADACD -ring substrate
