gazlay::ring ring_pfet_l235 -type nwell -around [gazlay::mos ring_pfet_l235_core -device pfet_01v8 -w 2.005 -l 0.235 -fingers 3 -pattern BAABBA -ring none]
