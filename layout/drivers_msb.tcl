# Data latch, data drivers and LO buffers of one MSB current cell

# LO NANDs: pull-down stacks, PA pair, PB pair
gazlay::mos drivers_msb_nlo -device nfet_01v8 -w 1.5 -l 0.15 -fingers 4 -pattern ABCFEDDEFCBADEFCBAABCFED \
    -order {VDD LON lop_c LOPI LONI LOP lon_c lop_m lon_m VSS} -nets {
    A {LOPI VDD lop_c} B {lop_c LONI lop_m} C {lop_m LON VSS}
    D {LONI VDD lon_c} E {lon_c LOPI lon_m} F {lon_m LOP VSS}
}
gazlay::mos drivers_msb_plo -device pfet_01v8 -w 3 -l 0.15 -fingers 4 -pattern ABBABAAB \
    -order {VDD LOPI LONI LON LOP} -nets {
    A {LOPI LON VDD} B {LONI LOP VDD}
}
gazlay::mos drivers_msb_plob -device pfet_01v8 -w 0.42 -l 0.15 -fingers 1 -pattern AB -reach 3.33 \
    -order {VDD LOPI LONI} -nets {
    A {LOPI LONI VDD} B {LONI LOPI VDD}
}

# data NANDs
gazlay::mos drivers_msb_ndata -device nfet_01v8 -w 0.75 -l 0.15 -fingers 4 -pattern ABCFEDDEFCBADEFCBAABCFED \
    -order {VDD qb dp_c DP DN q dn_c dp_m dn_m VSS} -nets {
    A {DP VDD dp_c} B {dp_c DN dp_m} C {dp_m qb VSS}
    D {DN VDD dn_c} E {dn_c DP dn_m} F {dn_m q VSS}
}
gazlay::mos drivers_msb_pdata -device pfet_01v8 -w 2 -l 0.15 -fingers 4 -pattern ABBABAAB \
    -order {VDD DP DN qb q} -nets {
    A {DP qb VDD} B {DN q VDD}
}

# latch with its CLK and data inverters, keepers
gazlay::mos drivers_msb_pkeep -device pfet_01v8 -w 0.42 -l 0.5 -fingers 1 -pattern AB -reach 4.03 \
    -order {VDD qb q} -nets {
    A {qb q VDD} B {q qb VDD}
}
gazlay::mos drivers_msb_plat -device pfet_01v8 -w 0.42 -l 0.15 -fingers 1 -pattern ABCDEJKFGHILMNO -nets {
    A {clkb CLK VDD} B {clkb CLK VDD}
    C {db D VDD} D {db D VDD} E {db D VDD}
    F {q clkb D} G {q clkb D} H {q clkb D} I {q clkb D}
    J {qb clkb db} K {qb clkb db} L {qb clkb db} M {qb clkb db}
    N {DP DN VDD} O {DN DP VDD}
}
gazlay::mos drivers_msb_nlat -device nfet_01v8 -w 0.42 -l 0.15 -fingers 1 -pattern ACDBEHIFGJMOKLPN -nets {
    A {ck_c CLK VSS} B {ck_c CLK VSS}
    C {clkb VDD ck_c} D {clkb VDD ck_c}
    E {db_c D VSS} F {db_c D VSS} G {db_c D VSS}
    H {db VDD db_c} I {db VDD db_c} J {db VDD db_c}
    K {q CLK D} L {q CLK D}
    M {qb CLK db} N {qb CLK db}
    O {qb VDD k1} P {q VDD k2}
}
gazlay::mos drivers_msb_nkeep -device nfet_01v8 -w 0.42 -l 0.5 -fingers 1 -pattern AB -reach 4.03 -nets {
    A {k1 q VSS} B {k2 qb VSS}
}

gazlay::column drivers_msb -rows {
    drivers_msb_nlo {} drivers_msb_plo {} drivers_msb_plob {}
    drivers_msb_ndata {} drivers_msb_pdata {} drivers_msb_pkeep {}
    drivers_msb_plat {} drivers_msb_nlat {} drivers_msb_nkeep {}
} -ports {D CLK LOP LON DP DN LOPI LONI VDD VSS} -straps {LON LOPI VDD VSS LONI LOP qb DP DN q}
