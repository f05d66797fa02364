# Latch keeper nfets Nk1 and Nk2
gazlay::mos drv_nkeep -device nfet_01v8 -w 0.42 -l 0.5 -fingers 1 -pattern AB -nets {
    A {k1 q VSS} B {k2 qb VSS}
}
