# Latch nfets; Nt1 (KL) and Nt2 (MN) share a centroid, Nc1 and Nc2 sit either side
gazlay::mos drv_nlat -device nfet_01v8 -w 0.42 -l 0.15 -fingers 1 -pattern ACDBEHIFGJMOKLPN -nets {
    A {ck_c CLK VSS} B {ck_c CLK VSS}
    C {clkb VDD ck_c} D {clkb VDD ck_c}
    E {db_c D VSS} F {db_c D VSS} G {db_c D VSS}
    H {db VDD db_c} I {db VDD db_c} J {db VDD db_c}
    K {q CLK D} L {q CLK D}
    M {qb CLK db} N {qb CLK db}
    O {qb VDD k1} P {q VDD k2}
}
