gazlay::csarray src_l2805 -w 0.42 -l 2.805 -fingers 2 -pattern {AA. AA.} -dummies 2
