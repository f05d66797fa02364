gazlay::quad quad_l1155 -w 1.235 -l 1.155 -fingers 6 -pattern ADBCCBDABACDDACBCBACDABD
