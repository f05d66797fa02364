# LO NAND PB pair on a shared VDD strip
gazlay::mos drv_plob -device pfet_01v8 -w 0.42 -l 0.15 -fingers 1 -pattern AB \
    -order {VDD LOPI LONI} -nets {
    A {LOPI LONI VDD} B {LONI LOPI VDD}
}
