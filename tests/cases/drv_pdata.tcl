# Data NAND PA pair, 8 um each; the halves are mirror images on one centroid
gazlay::mos drv_pdata -device pfet_01v8 -w 2 -l 0.15 -fingers 4 -pattern ABBABAAB \
    -order {VDD DP DN qb q} -nets {
    A {DP qb VDD} B {DN q VDD}
}
