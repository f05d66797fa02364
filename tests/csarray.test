# Source array maps, the centroid report and the array generator

proc moments {report letter} {
    set values [dict get $report sources $letter]
    lmap key {units x y xx yy} {format %.4f [dict get $values $key]}
}

test centroid-2x2 {AB/BA: both centroids at the centre, second moments 0.25} -body {
    set report [gazlay::centroid {AB BA}]
    list [moments $report A] [moments $report B] [format %.4f [dict get $report xx]]
} -result {{2.0000 0.0000 0.0000 0.2500 0.2500} {2.0000 0.0000 0.0000 0.2500 0.2500} 0.2500}

test centroid-offset {A on the left column, B alone at the top right} -body {
    set report [gazlay::centroid {AB A.}]
    list [moments $report A] [moments $report B]
} -result {{2.0000 -0.5000 0.0000 0.2500 0.2500} {1.0000 0.5000 0.5000 0.2500 0.2500}}

test centroid-worst-second {the worst offset is B when B is the lone unit} -body {
    dict get [gazlay::centroid {AB A.}] worst_offset
} -result {B 0.7071067811865476}

test centroid-worst-first {the worst offset is A when A is the lone unit} -body {
    dict get [gazlay::centroid {BA B.}] worst_offset
} -result {A 0.7071067811865476}

test centroid-moment-worst-centre {ABA: B in the middle is furthest from the core second moment} -body {
    lassign [dict get [gazlay::centroid {ABA}] worst_moment] letter spread
    list $letter [format %.4f $spread]
} -result {B 0.6667}

test centroid-moment-worst-edge {BAB: A in the middle is furthest from the core second moment} -body {
    lassign [dict get [gazlay::centroid {BAB}] worst_moment] letter spread
    list $letter [format %.4f $spread]
} -result {A 0.6667}

test centroid-missing-row {an empty row is a missing row} -body {
    list [catch {gazlay::centroid {AB {} BA}} message] $message
} -result {1 {gazlay::centroid: map row 2 is empty (a missing row)}}

test centroid-short-row {a row shorter than the first} -body {
    list [catch {gazlay::centroid {AB A}} message] $message
} -result {1 {gazlay::centroid: map row 2 has 1 units, row 1 has 2}}

test centroid-unknown-character {a lower-case letter is neither a source nor a dummy} -body {
    list [catch {gazlay::centroid {Ab BA}} message] [string match "*neither a source letter A to Z nor the dummy mark*" $message]
} -result {1 1}

test centroid-unknown-letter {a letter that the counts do not list} -body {
    list [catch {gazlay::centroid {AB BC} -counts {A 1 B 2}} message] $message
} -result {1 {gazlay::centroid: the map uses source C, which -counts does not list}}

test centroid-unbalanced {a source with fewer units than its count} -body {
    list [catch {gazlay::centroid {AB BA} -counts {A 2 B 3}} message] $message
} -result {1 {gazlay::centroid: source B is unbalanced: the map has 2 units, -counts asks for 3}}

test centroid-empty {an empty map} -body {
    list [catch {gazlay::centroid {}} message] $message
} -result {1 {gazlay::centroid: the map is empty or not a list of rows}}

# The DAC map

test dacmap-shape {16 rows of 17 units with the segmentation's counts} -body {
    set map [gazlay::dacmap]
    set report [gazlay::centroid $map -counts [gazlay::daccounts]]
    list [llength $map] [string length [lindex $map 0]] [regexp -all {\.} [join $map ""]]
} -result {16 17 9}

test dacmap-msb-moments {every MSB source at the centre with equal second moments} -body {
    set report [gazlay::centroid [gazlay::dacmap]]
    lsort -unique [lmap letter {A B C D E F G H I J K L M N O} {moments $report $letter}]
} -result {{16.0000 0.0000 0.0000 25.5000 21.2500}}

test dacmap-binary {the binary and reference sources centre on the array, the 1-unit source half a row off} -body {
    set report [gazlay::centroid [gazlay::dacmap]]
    lmap letter {W X Y Z R} {format %.3f [dict get $report sources $letter offset]}
} -result {0.000 0.000 0.000 0.500 0.000}

test dacmap-mirror {the map is its own mirror image left to right and top to bottom, but for Z} -body {
    set map [string map {Z .} [gazlay::dacmap]]
    list [expr {[lreverse $map] eq $map}] [expr {[lmap row $map {string reverse $row}] eq $map}]
} -result {1 1}

# The array generator

test csarray-netlist {AB/BA: one device per source with units times fingers as m, dummies shorted} -body {
    gazlay::csarray unit_src -w 2 -l 1 -fingers 2 -pattern {AB BA}
    netlist_lines unit_src
} -result [list \
    ".subckt unit_src G DA DB VSS" \
    "XMA DA G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 m=4" \
    "XMB DB G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 m=4" \
    "XDUMMY VSS G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 m=24" \
    ".ends unit_src"]

test csarray-thin-oxide {the array takes only the 5 V nfet} -body {
    refused src_thin {gazlay::csarray src_thin -device nfet_01v8 -w 2 -l 1 -pattern {AB BA}} \
        "*device 'nfet_01v8' is not allowed here*"
} -result refused

test csarray-no-dummies {the dummy ring cannot be left out} -body {
    refused src_bare {gazlay::csarray src_bare -w 2 -l 1 -pattern {AB BA} -dummies 0} \
        "*-dummies must be 1 to 4 rings of dummy units, got '0'*"
} -result refused

test csarray-only-dummies {a map of dummies has no source} -body {
    refused src_empty {gazlay::csarray src_empty -w 2 -l 1 -pattern {.. ..}} "*holds no source, only dummies*"
} -result refused

test csarray-unbalanced {the array refuses a map that misses its counts} -body {
    refused src_short {gazlay::csarray src_short -w 2 -l 1 -pattern {AB AA} -counts {A 2 B 2}} \
        "*source A is unbalanced: the map has 3 units, -counts asks for 2*"
} -result refused

test csarray-missing-row {the array refuses a map with a missing row} -body {
    refused src_row {gazlay::csarray src_row -w 2 -l 1 -pattern {AB {} BA}} "*map row 2 is empty (a missing row)*"
} -result refused

test csarray-l-under {a unit just under the 5 V minimum length} -body {
    refused src_l {gazlay::csarray src_l -w 2 -l 0.495 -pattern {AB BA}} "*-l 0.495 um is under the minimum of 0.5 um*"
} -result refused

test dacmap-doc {doc/dacmap.md is what its generator writes now} -body {
    set channel [open [file join $root doc dacmap.md]]
    set committed [read $channel]
    close $channel
    set fresh [exec tclsh [file join $root scripts dacmap_report.tcl]]
    expr {[string trim $committed] eq [string trim $fresh]}
} -result 1

test block-schematics {the committed array and block schematics are what their generator writes now} -body {
    set folder [file join $root build unit schematics]
    file delete -force $folder
    file mkdir $folder
    exec tclsh [file join $root scripts block_schematics.tcl] $folder
    lmap name {src_dac.sch src_dac.sym mixdac.sch mixdac.sym} {
        set channel [open [file join $root xschem $name]]
        set committed [read $channel]
        close $channel
        set channel [open [file join $folder $name]]
        set fresh [read $channel]
        close $channel
        expr {$committed eq $fresh}
    }
} -result {1 1 1 1}
