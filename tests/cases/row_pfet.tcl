gazlay::mos row_pfet -device pfet_01v8 -w 2 -l 0.15 -fingers 4
