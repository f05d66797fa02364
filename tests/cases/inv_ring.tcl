gazlay::cmos inv_ring -wp 2 -wn 1 -l 0.15 -fingers 1
