# Latch keeper pfets Pk1 and Pk2
gazlay::mos drv_pkeep -device pfet_01v8 -w 0.42 -l 0.5 -fingers 1 -pattern AB \
    -order {VDD qb q} -nets {
    A {qb q VDD} B {q qb VDD}
}
