# Every painted edge on the 5 nm grid, for odd lengths and widths of every generator

test box-off-grid {a box edge off the grid is refused before Magic can move it} -body {
    set code [catch {gazlay::Drawing off_grid_box {gazlay::Paint metal1 0 0 0.2625 0.3}} message]
    list $code [string match "*box edge at 0.2625 um is off the grid*" $message] [gazlay::CellExists off_grid_box]
} -result {1 1 0}

test half-odd {half of an odd number of grid steps rounds down onto the grid} -body {
    lmap value {1.155 0.42 -0.015} {format %.4f [gazlay::Half $value]}
} -result {0.5750 0.2100 -0.0100}

test snap-up {rounding up leaves a value on the grid alone} -body {
    lmap value {9.47 9.4701 0.385} {format %.4f [gazlay::SnapUp $value]}
} -result {9.4700 9.4750 0.3850}

set sweep {
    mos_odd_n      {gazlay::mos mos_odd_n -device nfet_01v8 -w 1.235 -l 0.155 -fingers 3}
    mos_odd_p      {gazlay::mos mos_odd_p -device pfet_01v8 -w 0.425 -l 0.235 -fingers 2 -pattern ABAB}
    mos_odd_5v     {gazlay::mos mos_odd_5v -device nfet_g5v0d10v5 -w 2.005 -l 0.505 -fingers 2 -pattern ABBA}
    mos_odd_p5v    {gazlay::mos mos_odd_p5v -device pfet_g5v0d10v5 -w 0.425 -l 1.005 -fingers 2 -pattern ABAB}
    mos_odd_cap    {gazlay::mos mos_odd_cap -device nfet_g5v0d10v5 -w 3.335 -l 4.005 -fingers 3 -nets {A {VSS G VSS}}}
    mos_odd_diode  {gazlay::mos mos_odd_diode -device nfet_01v8 -w 0.425 -l 0.155 -fingers 3 -pattern ABABAB -nets {A {X X Y} B {Y Y S}}}
    quad_odd       {gazlay::quad quad_odd -w 0.425 -l 0.165 -fingers 2 -pattern ABCDDCBA}
    quad_odd_long  {gazlay::quad quad_odd_long -w 3.335 -l 1.155 -fingers 1}
    casc_odd       {gazlay::cascode casc_odd -w 1.255 -l 1.095 -fingers 2 -pattern ABBA}
    cmos_odd       {gazlay::cmos cmos_odd -wp 0.845 -wn 0.425 -l 0.175 -fingers 2}
    src_odd        {gazlay::csarray src_odd -w 0.425 -l 0.515 -fingers 1 -pattern {AB BA}}
    src_odd_wide   {gazlay::csarray src_odd_wide -w 3.005 -l 2.805 -fingers 2 -pattern {A. .A}}
}
gazlay::mos ring_odd_core -device nfet_01v8 -w 0.835 -l 0.305 -fingers 2 -ring none
gazlay::mos ring_odd_p_core -device pfet_01v8 -w 0.425 -l 0.655 -fingers 1 -ring none
gazlay::mos ring_odd_p5v_core -device pfet_g5v0d10v5 -w 1.235 -l 0.575 -fingers 2 -ring none
lappend sweep ring_odd {gazlay::ring ring_odd -type substrate -around ring_odd_core} \
    ring_odd_p {gazlay::ring ring_odd_p -type nwell -around ring_odd_p_core} \
    ring_odd_p5v {gazlay::ring ring_odd_p5v -type nwell -around ring_odd_p5v_core}

foreach {name call} $sweep {
    test grid-$name "odd sizes draw with every edge on the grid and no DRC error: $call" -body {
        uplevel #0 $call
        drc_errors $name
    } -result 0
}

# A pfet row without a ring ties its own well with a tap strip

test pfet-bare-well {the lone row is clean on the full rules} -body {
    gazlay::mos bare_well -device pfet_01v8 -w 0.425 -l 0.15 -fingers 2 -ring none
    drc_errors bare_well
} -result 0

test pfet-bare-netlist {the lone row keeps its well port} -body {
    netlist_lines bare_well
} -result {{.subckt bare_well D G S VDD} {XMA D G S VDD sky130_fd_pr__pfet_01v8 W=0.425 L=0.15 m=2} {.ends bare_well}}
