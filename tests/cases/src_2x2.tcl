gazlay::csarray src_2x2 -w 2 -l 1 -fingers 1 -pattern {AB BA} -dummies 1
