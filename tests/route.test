# Wires, via stacks and bus taps of the level above the cells

proc bounds_of {name} {
    lmap value [gazlay::Bounds $name] {format %.3f $value}
}

# Wires

test wire-horizontal {a wire runs half its width past both ends} -body {
    gazlay::Drawing rt_wire_h {gazlay::Wire metal3 0.3 2 1 0 1}
    bounds_of rt_wire_h
} -result {-0.150 0.850 2.150 1.150}

test wire-vertical {the same upright} -body {
    gazlay::Drawing rt_wire_v {gazlay::Wire metal4 0.4 1 0 1 3}
    bounds_of rt_wire_v
} -result {0.800 -0.200 1.200 3.200}

# 0.24 um2 at 0.3 um needs 0.8 um, so the 0.4 um wire grows by 0.2 um at each end
test wire-short {a wire under the metal's minimum area is lengthened about its middle} -body {
    gazlay::Drawing rt_wire_short {gazlay::Wire metal3 0.3 0 0 0 0.1}
    list [bounds_of rt_wire_short] [drc_errors rt_wire_short]
} -result {{-0.150 -0.350 0.150 0.450} 0}

test wire-diagonal {a wire that is neither horizontal nor vertical is refused and nothing is left} -body {
    set code [catch {gazlay::Drawing rt_wire_d {gazlay::Wire metal3 0.3 0 0 1 1}} message]
    list $code [string match "*(0, 0) to (1, 1) on metal3 is neither horizontal nor vertical*" $message] \
        [gazlay::CellExists rt_wire_d]
} -result {1 1 0}

test wire-layer {a wire on a layer that is no metal is refused} -body {
    set code [catch {gazlay::Drawing rt_wire_poly {gazlay::Wire poly 0.3 0 0 1 0}} message]
    list $code [string match "*'poly' is no metal*" $message]
} -result {1 1}

test path-corners {a path through an odd number of values is refused} -body {
    set code [catch {gazlay::Drawing rt_path_odd {gazlay::Path metal3 0.3 {0 0 1}}} message]
    list $code [string match "*a path needs two or more corners*" $message]
} -result {1 1}

test path-clean {an L of two wires and a stack of every via from metal1 to metal5 is clean on the full rules} -body {
    gazlay::Drawing rt_path {
        gazlay::Path metal3 0.33 {0 0 3 0 3 3}
        gazlay::Vias 3 3 metal1 metal5
        gazlay::Wire metal5 1.6 3 3 3 8
        gazlay::Vias 0 0 metal2 metal4
        gazlay::Wire metal4 0.4 0 0 -3 0
    }
    drc_errors rt_path
} -result 0

test vias-order {a stack whose top is not above its bottom is refused} -body {
    set code [catch {gazlay::Drawing rt_vias_down {gazlay::Vias 0 0 metal4 metal2}} message]
    list $code [string match "*metal2 is not above metal4*" $message]
} -result {1 1}

# Taps on a metal2 bus from x = 0 to 2 at y = 0

test bustap-inside {a tap within the bus adds no metal2 past its ends} -body {
    gazlay::Drawing rt_tap_in {
        gazlay::Paint metal2 0 -0.15 2 0.15
        gazlay::BusTap {0 2 0} 1.0 metal3
        gazlay::Wire metal3 0.33 1.0 0 1.0 2.0
    }
    list [bounds_of rt_tap_in] [drc_errors rt_tap_in]
} -result {{0.000 -0.165 2.000 2.165} 0}

# the via2 needs 0.045 um of metal2 past its 0.28 um cut on the side the bus runs
test bustap-beyond {a tap past the end runs the bus on to 0.185 um beyond the tap} -body {
    gazlay::Drawing rt_tap_out {
        gazlay::Paint metal2 0 -0.15 2 0.15
        gazlay::BusTap {0 2 0} 3.0 metal3
        gazlay::Wire metal3 0.33 3.0 0 3.0 2.0
    }
    list [bounds_of rt_tap_out] [drc_errors rt_tap_out]
} -result {{0.000 -0.165 3.185 2.165} 0}

test bustap-before {a tap before the start runs the bus back to it} -body {
    gazlay::Drawing rt_tap_left {
        gazlay::Paint metal2 0 -0.15 2 0.15
        gazlay::BusTap {0 2 0} -1.0 metal4
        gazlay::Wire metal4 0.4 -1.0 0 -1.0 2.0
    }
    list [bounds_of rt_tap_left] [drc_errors rt_tap_left]
} -result {{-1.200 -0.330 2.000 2.200} 0}

# Buses and straps of drawn cells, against the port labels that the generators put on them

gazlay::stack rt_stack -units 3
gazlay::csarray rt_array -w 1 -l 0.5 -fingers 1 -pattern {AB BA}

test bus-of-column {a column bus starts at its port label, at the label's height} -body {
    lassign [gazlay::Bus rt_stack DP] x1 x2 y
    lassign [gazlay::LabelOf rt_stack DP] layer lx1 ly1 lx2 ly2
    list $layer [format %.3f [expr {$x1 - $lx1}]] [format %.3f [expr {$y - ($ly1 + $ly2) / 2.0}]] [expr {$x2 > $lx2}]
} -result {metal2 0.000 0.000 1}

test bus-of-array {an array's drain bus starts at its port label, at the label's height} -body {
    lassign [gazlay::Bus rt_array DB] x1 x2 y
    lassign [gazlay::LabelOf rt_array DB] layer lx1 ly1 lx2 ly2
    list $layer [format %.3f [expr {$x1 - $lx1}]] [format %.3f [expr {$y - ($ly1 + $ly2) / 2.0}]] [expr {$x2 > $lx2}]
} -result {metal2 0.000 0.000 1}

test strap-of-column {a strap holds its port label} -body {
    lassign [gazlay::Strap rt_stack VSS] x1 y1 x2 y2
    lassign [gazlay::LabelOf rt_stack VSS] layer lx1 ly1 lx2 ly2
    list $layer [expr {$x1 <= $lx1 && $lx2 <= $x2 && $y1 <= $ly1 && $ly2 <= $y2}] \
        [format %.3f [expr {[gazlay::StrapAt rt_stack VSS [expr {($ly1 + $ly2) / 2.0}]] - ($x1 + $x2) / 2.0}]]
} -result {metal3 1 0.000}

test strap-ends {a tap too near either end of a strap is refused} -body {
    lassign [gazlay::Strap rt_stack VSS] x1 y1 x2 y2
    lmap y [list [expr {$y1 + 0.15}] [expr {$y2 - 0.15}] [expr {$y1 + 0.2}]] {
        expr {[catch {gazlay::StrapAt rt_stack VSS $y} message] ? [string match "*holds no tap at*" $message] : "tap"}
    }
} -result {1 1 tap}

test bus-unknown {lookups of nets and cells that are not there are refused} -body {
    lmap call {{gazlay::Bus rt_stack NONE} {gazlay::Bus no_cell DP} {gazlay::Bus rt_array DQ}
            {gazlay::Strap rt_stack DP} {gazlay::Strap rt_array G} {gazlay::LabelOf rt_stack NONE}} {
        catch $call message
        set message
    }
} -result {{gazlay::bus: column rt_stack has no bus for NONE} {gazlay::bus: 'no_cell' is no column or array drawn by gazlay in this session} {gazlay::bus: array rt_array has no bus for DQ} {gazlay::strap: column rt_stack has no strap for DP} {gazlay::strap: 'rt_array' is no column drawn by gazlay in this session} {gazlay::label: cell rt_stack has no port label NONE}}

test name-label {a plain label on a wire adds metal under itself only} -body {
    gazlay::Drawing rt_name {
        gazlay::Wire metal2 0.3 0 1 2 1
        gazlay::Name probe metal2 1 1
    }
    list [bounds_of rt_name] [drc_errors rt_name]
} -result {{-0.150 0.850 2.150 1.150} 0}

# Turns that lengthen a wire

test meander-shape {a wire from 0 to 4 um with 3 um more turns right between 1 and 2.5 um} -body {
    gazlay::Drawing rt_meander {
        set made [gazlay::Meander metal3 0.33 0 0 4 3 1 0.7 1]
    }
    list $made [bounds_of rt_meander] [drc_errors rt_meander]
} -result {{1.4 8.4} {-0.165 -0.165 1.565 4.165} 0}

test meander-left {turned left it ends two pitches left of its start} -body {
    gazlay::Drawing rt_meander_left {
        set made [gazlay::Meander metal3 0.33 0 0 4 3 -1]
    }
    list [lindex $made 0] [bounds_of rt_meander_left] [drc_errors rt_meander_left]
} -result {-1.4 {-1.565 -0.165 0.165 4.165} 0}

test meander-too-little {an extra under two pitches is refused} -body {
    set code [catch {gazlay::Drawing rt_meander_short {gazlay::Meander metal3 0.33 0 0 4 1.3 1}} message]
    list $code [string match "*extra 1.3 um is under two pitches of 0.7 um*" $message] [gazlay::CellExists rt_meander_short]
} -result {1 1 0}

test meander-low {a turn whose bottom is not between the ends is refused} -body {
    lmap low {0.1 5} {
        catch {gazlay::Drawing rt_meander_low {gazlay::Meander metal3 0.33 0 0 4 3 1 0.7 $low}} message
        string match "*the bottom of the turn at * must lie between 0 and 4 um*" $message
    }
} -result {1 1}
