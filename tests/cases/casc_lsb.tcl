gazlay::cascode casc_lsb -w 1.25 -l 0.5 -fingers 1 -pattern AB
