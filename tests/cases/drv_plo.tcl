# LO NAND PA pair, 12 um each, laid out like drv_pdata
gazlay::mos drv_plo -device pfet_01v8 -w 3 -l 0.15 -fingers 4 -pattern ABBABAAB \
    -order {VDD LOPI LONI LON LOP} -nets {
    A {LOPI LON VDD} B {LONI LOP VDD}
}
