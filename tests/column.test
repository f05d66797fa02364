# Columns of ringed rows: bad calls draw nothing, good ones join their nets

gazlay::mos colrow_a -device nfet_01v8 -w 1 -l 0.15 -reach 3 -nets {A {D G S}}
gazlay::mos colrow_b -device nfet_g5v0d10v5 -w 1 -l 0.5 -reach 3 -nets {A {D VB S}}
gazlay::mos colrow_p -device pfet_01v8 -w 1 -l 0.15 -reach 3 -nets {A {D G VDD}}
gazlay::mos colrow_bare -device nfet_01v8 -w 1 -l 0.15 -ring none
gazlay::cmos colrow_inv -wp 2 -wn 1

# Rows and maps

test column-unknown-row {a row cell that does not exist} -body {
    refused col_unknown {gazlay::column col_unknown -rows {no_such_row {}} -ports {D}} \
        "*row 'no_such_row' is not a row drawn by gazlay*"
} -result refused

test column-not-a-row {a gazlay cell that is no row, such as a cmos pair} -body {
    refused col_cmos {gazlay::column col_cmos -rows {colrow_inv {}} -ports {OUT}} \
        "*row 'colrow_inv' is not a row drawn by gazlay*"
} -result refused

test column-odd-rows {a row cell without its map} -body {
    refused col_odd {gazlay::column col_odd -rows {colrow_a {} colrow_b} -ports {D}} \
        "*-rows must pair every row cell with its port map*"
} -result refused

test column-no-rows {an empty row list} -body {
    refused col_empty {gazlay::column col_empty -rows {} -ports {D}} "*-rows must pair every row cell*"
} -result refused

test column-repeated-row {the same row twice} -body {
    refused col_twice {gazlay::column col_twice -rows {colrow_a {} colrow_a {}} -ports {D}} \
        "*row colrow_a is given twice*"
} -result refused

test column-ringless-row {a row drawn without a ring} -body {
    refused col_bare {gazlay::column col_bare -rows {colrow_bare {} colrow_a {}} -ports {D}} \
        "*row colrow_bare has no guard ring*"
} -result refused

test column-map-key {a map key that is not a port of its row} -body {
    refused col_key {gazlay::column col_key -rows {colrow_a {Q x}} -ports {x}} \
        "*the map of row colrow_a names Q, which is not a port of colrow_a (ports: D, G, S, VSS)*"
} -result refused

test column-map-odd {a map that is not in pairs} -body {
    refused col_mapodd {gazlay::column col_mapodd -rows {colrow_a {D}} -ports {D}} \
        "*the map of row colrow_a must be pairs*"
} -result refused

test column-map-net-name {a map value that is no net name} -body {
    refused col_mapname {gazlay::column col_mapname -rows {colrow_a {D 1x}} -ports {G}} \
        "*net name '1x' must start with a letter*"
} -result refused

test column-map-short {a map that puts two ports of one row on one net} -body {
    refused col_short {gazlay::column col_short -rows {colrow_a {S D}} -ports {D}} \
        "*the map of row colrow_a puts its ports D and S both on D*"
} -result refused

test column-map-body {a map that puts a signal on the row's own ring net} -body {
    refused col_body {gazlay::column col_body -rows {colrow_a {S VSS}} -ports {D}} \
        "*puts its ports S and VSS both on VSS*"
} -result refused

# Ports

test column-port-name {a port that is no net name} -body {
    refused col_portname {gazlay::column col_portname -rows {colrow_a {}} -ports {D G-1}} \
        "*net name 'G-1' must start with a letter*"
} -result refused

test column-port-nowhere {a port that no row has} -body {
    refused col_nowhere {gazlay::column col_nowhere -rows {colrow_a {} colrow_b {}} -ports {D OUT}} \
        "*port OUT is on no row*"
} -result refused

test column-port-renamed-away {a child port name that the map has renamed is on no row} -body {
    refused col_away {gazlay::column col_away -rows {colrow_a {D OUT}} -ports {D}} "*port D is on no row*"
} -result refused

test column-port-twice {the same port twice} -body {
    refused col_porttwice {gazlay::column col_porttwice -rows {colrow_a {}} -ports {D G D}} \
        "*port D is given twice*"
} -result refused

test column-no-ports {an empty port list} -body {
    refused col_noports {gazlay::column col_noports -rows {colrow_a {}} -ports {}} \
        "*-ports must name at least one net*"
} -result refused

test column-gap-under {a gap under the spacing that an n-well ring needs from a substrate ring} -body {
    refused col_gap {gazlay::column col_gap -rows {colrow_a {} colrow_p {}} -ports {D} -gap 0.995} \
        "*-gap 0.995 um is under the minimum of 1.0 um*"
} -result refused

test column-option-unknown {an unknown option} -body {
    refused col_opt {gazlay::column col_opt -rows {colrow_a {}} -ports {D} -pitch 1} \
        "*unknown option '-pitch'*"
} -result refused

# Reach of the row buses

test row-reach {-reach carries the buses out to the given x} -body {
    gazlay::mos reach_row -device nfet_01v8 -w 1 -l 0.15 -reach 2.5
    dict get $gazlay::shapes(reach_row) busright
} -result 2.5

test row-reach-negative {a negative reach is refused} -body {
    refused reach_neg {gazlay::quad reach_neg -w 1 -l 0.15 -reach -1} "*-reach -1 um is under the minimum of 0 um*"
} -result refused

test row-reach-off-grid {a reach off the grid is refused} -body {
    refused reach_grid {gazlay::cascode reach_grid -w 1 -l 0.5 -reach 2.002} "*-reach 2.002 um is off the 0.005 um grid*"
} -result refused

# Straps p (rows 1 and 2) and q (rows 3 and 4) share the first track and VSS
# takes the second, so every row needs the reach of two straps, 1.23 um.
# Without sharing, q would sit on a third track and need 1.93 um.
foreach row {1 2 3 4} net {p p q q} {
    gazlay::mos track_$row -device nfet_01v8 -w 1 -l 0.15 -nets [list A [list $net G$row S$row]]
}

test column-too-short {rows too short for their straps are named with the reach they need} -body {
    set code [catch {gazlay::column tracks -rows {track_1 {} track_2 {} track_3 {} track_4 {}} -ports {p q VSS}} message]
    list $code [regexp -all {row track_[1-4] is too short for the straps that land on it: its buses end at 0\.930 um and need -reach 1\.230} $message] \
        [leftover tracks]
} -result {1 4 {0 0}}

test column-short-row-named {only the row that is too short is named} -body {
    gazlay::mos long_1 -device nfet_01v8 -w 1 -l 0.15 -reach 1.23 -nets {A {p G1 S1}}
    gazlay::mos long_2 -device nfet_01v8 -w 1 -l 0.15 -reach 1.225 -nets {A {p G2 S2}}
    set code [catch {gazlay::column longs -rows {long_1 {} long_2 {}} -ports {p VSS}} message]
    list $code [string match "*row long_2 is too short*need -reach 1.230" $message] [string match "*long_1*" $message]
} -result {1 1 0}

# Good columns

test column-netlist {rows renamed by their maps, one instance each, ports in the order given} -body {
    gazlay::column col_good -rows {colrow_b {D x} colrow_a {S x D OUT}} -ports {OUT G VB VSS S}
    netlist_lines col_good
} -result [list \
    ".subckt colrow_b D VB S VSS" \
    "XMA D VB S VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 m=1" \
    ".ends colrow_b" "" \
    ".subckt colrow_a D G S VSS" \
    "XMA D G S VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=1" \
    ".ends colrow_a" "" \
    ".subckt col_good OUT G VB VSS S" \
    "Xcolrow_b x VB S VSS colrow_b" \
    "Xcolrow_a OUT G x VSS colrow_a" \
    ".ends col_good"]

test column-labels {every port labelled once, in order and on its metal; the inner net x gets none} -body {
    lmap label [dict get $gazlay::netlists(col_good) labels] {lrange $label 0 1}
} -result {{OUT metal2} {G metal2} {VB metal2} {VSS metal3} {S metal2}}

test column-drc {a column with VSS crossing an n-well row is clean on Magic's full rules} -body {
    gazlay::mos cross_low -device nfet_g5v0d10v5 -w 1 -l 0.5 -reach 3 -nets {A {x VB VSS}}
    gazlay::mos cross_mid -device pfet_01v8 -w 1 -l 0.15 -reach 3 -nets {A {OUT IN VDD}}
    gazlay::mos cross_high -device nfet_01v8 -w 1 -l 0.15 -reach 3 -nets {A {OUT IN x}}
    gazlay::column cross -rows {cross_low {} cross_mid {} cross_high {}} -ports {IN OUT VB VDD VSS}
    drc_errors cross
} -result 0

test column-drc-gap {a wider gap draws clean too} -body {
    gazlay::mos wide_low -device nfet_01v8 -w 1 -l 0.15 -reach 3 -nets {A {D G S}}
    gazlay::mos wide_high -device pfet_01v8 -w 1 -l 0.15 -reach 3 -nets {A {D G VDD}}
    gazlay::column wide -rows {wide_low {} wide_high {}} -ports {D G S VDD VSS} -gap 2.5
    drc_errors wide
} -result 0
