gazlay::mos row_nfet -device nfet_01v8 -w 2 -l 0.15 -fingers 4
