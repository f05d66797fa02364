gazlay::csarray src_w6005 -w 6.005 -l 1.56 -fingers 3 -pattern {AA AA AA AA .A} -dummies 1 -counts {A 9}
