gazlay::mos row_pfet_pair -device pfet_01v8 -w 1 -l 0.15 -fingers 2 -pattern ABAB
