gazlay::cascode casc_msb_abab -w 10 -l 0.5 -fingers 2 -pattern ABAB
