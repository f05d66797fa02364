# Latch pfets and the data NAND PB pair; Pt1 (FGHI) and Pt2 (JKLM) share a centroid
gazlay::mos drv_plat -device pfet_01v8 -w 0.42 -l 0.15 -fingers 1 -pattern ABCDEJKFGHILMNO -nets {
    A {clkb CLK VDD} B {clkb CLK VDD}
    C {db D VDD} D {db D VDD} E {db D VDD}
    F {q clkb D} G {q clkb D} H {q clkb D} I {q clkb D}
    J {qb clkb db} K {qb clkb db} L {qb clkb db} M {qb clkb db}
    N {DP DN VDD} O {DN DP VDD}
}
