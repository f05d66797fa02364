gazlay::cascode casc_msb -w 10 -l 0.5 -fingers 2 -pattern ABBA
