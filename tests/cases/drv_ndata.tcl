# Data NAND pull-down stacks (dp ABC, dn DEF), 3 um each, mirror images on one centroid
gazlay::mos drv_ndata -device nfet_01v8 -w 0.75 -l 0.15 -fingers 4 -pattern ABCFEDDEFCBADEFCBAABCFED \
    -order {VDD qb dp_c DP DN q dn_c dp_m dn_m VSS} -nets {
    A {DP VDD dp_c} B {dp_c DN dp_m} C {dp_m qb VSS}
    D {DN VDD dn_c} E {dn_c DP dn_m} F {dn_m q VSS}
}
