gazlay::csarray src_4x4 -w 2 -l 1 -fingers 2 -pattern {ABCD CDAB BADC DCBA} -counts {A 4 B 4 C 4 D 4} -dummies 1
