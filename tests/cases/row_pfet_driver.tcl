gazlay::mos row_pfet_driver -device pfet_01v8 -w 4 -l 0.15 -fingers 4 -pattern ABBAABBA
