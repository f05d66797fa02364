gazlay::csarray src_l575 -w 2.01 -l 0.575 -fingers 6 -pattern {BAABAB ABBB.A ABABAA BBABBA A.B.AB} -dummies 1
