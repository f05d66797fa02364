# LO NAND pull-down stacks (lop ABC, lon DEF), 6 um each, laid out like drv_ndata
gazlay::mos drv_nlo -device nfet_01v8 -w 1.5 -l 0.15 -fingers 4 -pattern ABCFEDDEFCBADEFCBAABCFED \
    -order {VDD LON lop_c LOPI LONI LOP lon_c lop_m lon_m VSS} -nets {
    A {LOPI VDD lop_c} B {lop_c LONI lop_m} C {lop_m LON VSS}
    D {LONI VDD lon_c} E {lon_c LOPI lon_m} F {lon_m LOP VSS}
}
