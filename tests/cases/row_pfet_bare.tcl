gazlay::mos row_pfet_bare -device pfet_01v8 -w 2 -l 0.15 -fingers 2 -ring none
