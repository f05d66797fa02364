# Common-centroid current-source array inside rings of dummy units

namespace eval gazlay {
    variable dummy .
}

# Check a map and return {rows columns} of its core
proc gazlay::MapShape {proc map} {
    variable dummy
    if {[catch {llength $map} count] || $count == 0} {
        Fail $proc "the map is empty or not a list of rows"
    }
    set columns [string length [lindex $map 0]]
    set index 0
    foreach row $map {
        incr index
        if {$row eq ""} {
            Fail $proc "map row $index is empty (a missing row)"
        }
        if {[string length $row] != $columns} {
            Fail $proc "map row $index has [string length $row] units, row 1 has $columns"
        }
        if {![regexp {^[A-Z.]+$} $row]} {
            Fail $proc "map row $index '$row' holds a character that is neither a source letter A to Z nor the dummy mark '$dummy'"
        }
    }
    return [list [llength $map] $columns]
}

# Unit counts per source letter, sorted by letter
proc gazlay::MapCounts {map} {
    variable dummy
    set counts {}
    foreach row $map {
        foreach letter [split $row ""] {
            if {$letter ne $dummy} {
                dict incr counts $letter
            }
        }
    }
    return [dict create {*}[lsort -stride 2 -index 0 $counts]]
}

# Compare the map with the expected counts {letter units ...}
proc gazlay::MapBalance {proc map expected} {
    set counts [MapCounts $map]
    if {[catch {dict size $expected}]} {
        Fail $proc "-counts must be a list of letter and unit count pairs"
    }
    dict for {letter units} $counts {
        if {![dict exists $expected $letter]} {
            Fail $proc "the map uses source $letter, which -counts does not list"
        }
    }
    dict for {letter units} $expected {
        set found [expr {[dict exists $counts $letter] ? [dict get $counts $letter] : 0}]
        if {$found != $units} {
            Fail $proc "source $letter is unbalanced: the map has $found units, -counts asks for $units"
        }
    }
    return $counts
}

# Centroid offset from the array centre and second moments of every source, in
# unit pitches. Returns a dict with sources, the core's own second moments, and
# the worst source by centroid offset and by second-moment error.
proc gazlay::centroid {map args} {
    variable dummy
    set options [Options centroid {counts ""} $args]
    lassign [MapShape centroid $map] rows columns
    if {[dict get $options counts] ne ""} {
        MapBalance centroid $map [dict get $options counts]
    }

    set xcentre [expr {($columns - 1) / 2.0}]
    set ycentre [expr {($rows - 1) / 2.0}]
    set corexx 0.0
    set coreyy 0.0
    array set sum {}
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$ycentre - $r}]
        for {set c 0} {$c < $columns} {incr c} {
            set x [expr {$c - $xcentre}]
            set corexx [expr {$corexx + $x * $x}]
            set coreyy [expr {$coreyy + $y * $y}]
            set letter [string index [lindex $map $r] $c]
            if {$letter eq $dummy} {
                continue
            }
            lappend sum($letter) [list $x $y]
        }
    }
    set slots [expr {$rows * $columns}]
    set corexx [expr {$corexx / $slots}]
    set coreyy [expr {$coreyy / $slots}]

    set sources {}
    set worst {}
    set worstoffset -1
    set worstmoment {}
    set worstspread -1
    foreach letter [lsort [array names sum]] {
        set units [llength $sum($letter)]
        set sx 0.0
        set sy 0.0
        set sxx 0.0
        set syy 0.0
        foreach point $sum($letter) {
            lassign $point x y
            set sx [expr {$sx + $x}]
            set sy [expr {$sy + $y}]
            set sxx [expr {$sxx + $x * $x}]
            set syy [expr {$syy + $y * $y}]
        }
        set cx [expr {$sx / $units}]
        set cy [expr {$sy / $units}]
        set mxx [expr {$sxx / $units}]
        set myy [expr {$syy / $units}]
        set offset [expr {hypot($cx, $cy)}]
        set spread [expr {max(abs($mxx - $corexx), abs($myy - $coreyy))}]
        dict set sources $letter [dict create units $units x $cx y $cy offset $offset xx $mxx yy $myy]
        if {$offset > $worstoffset + 1e-12} {
            set worst $letter
            set worstoffset $offset
        }
        if {$spread > $worstspread + 1e-12} {
            set worstmoment $letter
            set worstspread $spread
        }
    }
    return [dict create rows $rows columns $columns xx $corexx yy $coreyy sources $sources \
        worst_offset [list $worst $worstoffset] worst_moment [list $worstmoment $worstspread]]
}

# The centroid report as a Markdown table
proc gazlay::centroid_table {map args} {
    set report [centroid $map {*}$args]
    set lines [list "| Source | Units | x | y | Offset | x2 | y2 |" "|---|---|---|---|---|---|---|"]
    dict for {letter values} [dict get $report sources] {
        dict with values {
            lappend lines [format "| %s | %d | %.3f | %.3f | %.3f | %.3f | %.3f |" \
                $letter $units $x $y $offset $xx $yy]
        }
    }
    lappend lines "" [format "Core: %d rows x %d columns, x2 %.3f, y2 %.3f. Worst offset %s (%.3f), worst second moment %s (%.3f)." \
        [dict get $report rows] [dict get $report columns] [dict get $report xx] [dict get $report yy] \
        {*}[dict get $report worst_offset] {*}[dict get $report worst_moment]]
    return [join $lines \n]
}

# The mixing DAC's source map: 16 rows x 17 columns.
#
# Each MSB source takes four units in the upper right quadrant, mirrored into
# the other three, so its centroid is the array centre. The four columns of a
# source are {1 4 6 7} or {2 3 5 8} and its four rows {1 2 4 7} or {0 3 5 6},
# two sets with equal sums of squares, so every MSB source also has the same
# second moment along both axes. Within each 4 x 4 block the sources follow
# a cyclic Latin square. The binary sources of 4, 2 and 1 units and the spare
# dummies sit in the centre column.
proc gazlay::dacmap {} {
    variable dummy
    set letters {A B C D E F G H I J K L M N O}
    set columns {{1 4 6 7} {2 3 5 8}}
    set rows {{1 2 4 7} {0 3 5 6}}
    set blocks {{0 0} {1 1} {0 1} {1 0}}

    for {set r 0} {$r < 16} {incr r} {
        set grid($r) [lrepeat 17 $dummy]
    }
    set group 0
    for {set shift 0} {$shift < 4} {incr shift} {
        foreach block $blocks {
            lassign $block xset yset
            set xs [lindex $columns $xset]
            set ys [lindex $rows $yset]
            for {set i 0} {$i < 4} {incr i} {
                set x [lindex $xs $i]
                set j [lindex $ys [expr {($i + $shift) % 4}]]
                if {$group < 15} {
                    set letter [lindex $letters $group]
                } else {
                    # the last block holds the 8-unit binary source and the reference
                    set letter [expr {$i == 0 || $i == 3 ? "W" : "R"}]
                }
                foreach column [list [expr {8 + $x}] [expr {8 - $x}]] {
                    lset grid([expr {7 - $j}]) $column $letter
                    lset grid([expr {8 + $j}]) $column $letter
                }
            }
            incr group
        }
    }

    # centre column, top row first
    set centre {. . . . X X Y Z . Y X X . . . .}
    for {set r 0} {$r < 16} {incr r} {
        lset grid($r) 8 [lindex $centre $r]
    }
    set map {}
    for {set r 0} {$r < 16} {incr r} {
        lappend map [join $grid($r) ""]
    }
    return $map
}

# Unit counts of the mixing DAC: MSB A to O, binary W X Y Z (8 4 2 1), reference R
proc gazlay::daccounts {} {
    set counts {}
    foreach letter {A B C D E F G H I J K L M N O} {
        lappend counts $letter 16
    }
    return [concat $counts {W 8 X 4 Y 2 Z 1 R 8}]
}

# One unit at the current origin: fingers on one island, sources outside,
# drains inside, gate pads above, source strips down to the row's source rail.
# Returns the x of every drain strip.
proc gazlay::UnitPaint {info width length fingers isdummy} {
    variable rule
    set railtop [expr {-$rule(array_tap_gap) + $rule(array_rail_over)}]
    set strip [expr {$rule(contact) + 2 * $rule(contact_to_gate)}]
    set pitch [expr {$strip + $length}]
    set m1half [expr {$rule(m1_strip) / 2.0}]
    set right [expr {($fingers + 1) * $strip + $fingers * $length}]

    Paint [dict get $info diff] 0 0 $right $width
    set drains {}
    for {set k 0} {$k <= $fingers} {incr k} {
        set xc [expr {$k * $pitch + $strip / 2.0}]
        DiffStrip [dict get $info contact] $xc $width
        if {$k % 2 == 1 && !$isdummy} {
            Paint metal1 [expr {$xc - $m1half}] 0 [expr {$xc + $m1half}] $width
            lappend drains $xc
        } else {
            Paint metal1 [expr {$xc - $m1half}] $railtop [expr {$xc + $m1half}] $width
        }
    }

    set padcut [expr {$width + $rule(poly_contact_to_diff)}]
    for {set k 0} {$k < $fingers} {incr k} {
        GateFinger [expr {$k * $pitch + $strip}] $length $padcut
    }
    return $drains
}

proc gazlay::csarray {name args} {
    variable rule
    variable dummy
    variable arrays
    set options [Options csarray {device nfet_g5v0d10v5 w \0required l \0required fingers 1 \
        pattern \0required dummies 1 counts ""} $args]
    CellName csarray $name
    set info [Device csarray [dict get $options device] {nfet_g5v0d10v5}]
    set width [Size csarray w [dict get $options w] [dict get $info wmin] [dict get $info wmax]]
    set length [Size csarray l [dict get $options l] [dict get $info lmin] [dict get $info lmax]]
    set fingers [Fingers csarray [dict get $options fingers]]
    set ring [dict get $options dummies]
    if {![string is integer -strict $ring] || $ring < 1 || $ring > 4} {
        Fail csarray "-dummies must be 1 to 4 rings of dummy units, got '$ring'"
    }
    set map [dict get $options pattern]
    lassign [MapShape csarray $map] corerows corecolumns
    if {[dict get $options counts] ne ""} {
        set counts [MapBalance csarray $map [dict get $options counts]]
    } else {
        set counts [MapCounts $map]
    }
    if {[dict size $counts] == 0} {
        Fail csarray "the map holds no source, only dummies"
    }

    # the core framed by rings of dummy units
    set rows [expr {$corerows + 2 * $ring}]
    set columns [expr {$corecolumns + 2 * $ring}]
    set frame [string repeat $dummy $ring]
    set full {}
    for {set r 0} {$r < $ring} {incr r} {
        lappend full [string repeat $dummy $columns]
    }
    foreach row $map {
        lappend full $frame$row$frame
    }
    for {set r 0} {$r < $ring} {incr r} {
        lappend full [string repeat $dummy $columns]
    }

    # drain tracks: one per source present in a column
    set tracks {}
    set most 0
    for {set c 0} {$c < $columns} {incr c} {
        set present {}
        foreach row $full {
            set letter [string index $row $c]
            if {$letter ne $dummy && $letter ni $present} {
                lappend present $letter
            }
        }
        lappend tracks [lsort $present]
        set most [expr {max($most, [llength $present])}]
    }

    set strip [expr {$rule(contact) + 2 * $rule(contact_to_gate)}]
    set unitwidth [expr {($fingers + 1) * $strip + $fingers * $length}]
    set trackpitch $rule(track_pitch)
    set strap 0.33

    # VSS via stacks sit on each source rail between one column's drain tracks
    # and the next column's, so the column pitch leaves room for one via3
    set pad $rule(array_pad_over)
    set stackleft [expr {0.2 + ($most - 1) * $trackpitch + $strap + $rule(m3_spacing) + $pad}]
    set stackroom [expr {$stackleft + $rule(array_stack) + $pad + $rule(m3_spacing) - 0.2}]
    set pitchx [SnapUp [expr {max($unitwidth + $rule(array_unit_gap), $most * $trackpitch + 0.4, $stackroom)}]]
    set railtop [expr {$width + $rule(poly_contact_to_diff) - $rule(mcon_m1_end)}]
    set railheight [expr {$rule(contact) + 2 * $rule(mcon_m1_end)}]
    set taptop [expr {-$rule(array_tap_gap)}]
    set tapbottom [expr {$taptop - $rule(tap_width)}]
    set sourcebottom [expr {$tapbottom - $rule(array_rail_over)}]
    set sourcetop [expr {$taptop + $rule(array_rail_over)}]
    set pitchy [SnapUp [expr {$railtop + $railheight + $rule(array_row_gap) - $sourcebottom}]]
    set sources [dict keys $counts]

    # x of each source's metal3 track in each column
    for {set c 0} {$c < $columns} {incr c} {
        set k 0
        foreach letter [lindex $tracks $c] {
            set trackx($c,$letter) [expr {$c * $pitchx + 0.2 + $strap / 2.0 + $k * $trackpitch}]
            incr k
        }
    }

    Drawing $name {
        set via $rule(via1)
        set via2 $rule(via2)
        set busheight $rule(m2_bus)
        set arrayright [expr {($columns - 1) * $pitchx + $unitwidth}]
        set strapx -1.2
        set cut $rule(contact)
        set enclosure $rule(diff_contact_enclosure)

        # units, drain bars and the per-row gate and source rails
        for {set r 0} {$r < $rows} {incr r} {
            set y0 [expr {($rows - 1 - $r) * $pitchy}]
            for {set c 0} {$c < $columns} {incr c} {
                set x0 [expr {$c * $pitchx}]
                set letter [string index [lindex $full $r] $c]
                set isdummy [expr {$letter eq $dummy}]
                Moved $x0 $y0 {
                    set drains [UnitPaint $info $width $length $fingers $isdummy]
                }
                set drains [lmap xc $drains {expr {$x0 + $xc}}]
                if {$isdummy} {
                    continue
                }
                set track $trackx($c,$letter)
                set bary [expr {$y0 + [Half $width]}]
                set left [expr {min([tcl::mathfunc::min {*}$drains], $track) - 0.25}]
                set right [expr {max([tcl::mathfunc::max {*}$drains], $track) + 0.25}]
                Paint metal2 $left [expr {$bary - $busheight / 2.0}] $right [expr {$bary + $busheight / 2.0}]
                foreach xc $drains {
                    PaintAt via1 $xc $bary $via $via
                }
                PaintAt via2 $track $bary $via2 $via2
            }
            Paint metal1 $strapx [expr {$y0 + $railtop}] $arrayright [expr {$y0 + $railtop + $railheight}]
            set sourcerail($r) [list [expr {$y0 + $sourcebottom}] [expr {$y0 + $sourcetop}]]

            # Substrate tap under the source rail keeps every unit within the
            # latch-up distance. It carries no current, so it is contacted once
            # per column: every contact and every piece of local interconnect
            # on VSS becomes resistors in an extraction with wire resistance.
            set tapleft -0.4
            set tapright [expr {$arrayright + 0.4}]
            Paint mvpsd $tapleft [expr {$y0 + $tapbottom}] $tapright [expr {$y0 + $taptop}]
            set contacty [expr {$y0 + $tapbottom + $enclosure}]
            for {set c 0} {$c < $columns} {incr c} {
                set middle [expr {$c * $pitchx + [Half $unitwidth]}]
                set contactleft [Snap [expr {$middle - $rule(array_tap_contact) / 2.0}]]
                set contactright [expr {$contactleft + $rule(array_tap_contact)}]
                Paint mvpsc $contactleft $contacty $contactright [expr {$contacty + $cut}]
                Paint mcon $contactleft $contacty $contactright [expr {$contacty + $cut}]
                Paint locali [expr {$contactleft - $rule(li_contact_end)}] $contacty \
                    [expr {$contactright + $rule(li_contact_end)}] [expr {$contacty + $cut}]
            }

            # VSS stack from the rail up to the metal4 grid, between drain
            # tracks: two cuts of each via, since every cut is a node of the
            # extraction and the stacks all carry the same current
            set stacky [expr {$y0 + ($sourcebottom + $sourcetop) / 2.0}]
            for {set c 0} {$c < $columns} {incr c} {
                set left [expr {$c * $pitchx + $stackleft}]
                set right [expr {$left + $rule(array_stack)}]
                Paint via1 $left [expr {$stacky - $via / 2.0}] $right [expr {$stacky + $via / 2.0}]
                Paint metal2 [expr {$left - $rule(via2_m2_end)}] [expr {$stacky - 0.2}] \
                    [expr {$right + $rule(via2_m2_end)}] [expr {$stacky + 0.2}]
                Paint via2 $left [expr {$stacky - $via2 / 2.0}] $right [expr {$stacky + $via2 / 2.0}]
                Paint metal3 [expr {$left - $pad}] [expr {$stacky - 0.3}] [expr {$right + $pad}] [expr {$stacky + 0.3}]
                Paint via3 $left [expr {$stacky - $rule(via3) / 2.0}] $right [expr {$stacky + $rule(via3) / 2.0}]
            }
        }

        # gate strap on metal3 at the left, joined to every gate rail
        set lowest [expr {$railtop + $railheight / 2.0}]
        set highest [expr {($rows - 1) * $pitchy + $lowest}]
        for {set r 0} {$r < $rows} {incr r} {
            set y [expr {$r * $pitchy + $lowest}]
            PaintAt via1 [expr {$strapx + 0.45}] $y $via $via
            Paint metal2 [expr {$strapx - 0.2}] [expr {$y - 0.15}] [expr {$strapx + 0.65}] [expr {$y + 0.15}]
            PaintAt via2 $strapx $y $via2 $via2
        }
        Paint metal3 [expr {$strapx - $strap / 2.0}] [expr {$lowest - 0.25}] [expr {$strapx + $strap / 2.0}] [expr {$highest + 0.25}]
        Port G 1 metal3 [expr {$strapx - $strap / 2.0}] [expr {$highest - 0.3}] [expr {$strapx + $strap / 2.0}] [expr {$highest + 0.2}]

        # drain buses along the bottom, one per source, and tracks of one length
        set bustop [expr {$sourcebottom - 0.5}]
        set index 2
        set busleft [expr {$strapx - 0.3}]
        set gridright [expr {($columns - 1) * $pitchx + $stackleft + $rule(array_stack) + $pad}]
        set busright [expr {max($arrayright, $gridright) + 0.2}]
        foreach letter $sources {
            set y [expr {$bustop - ($index - 2) * $trackpitch - $busheight / 2.0}]
            set busy($letter) $y
            Paint metal2 $busleft [expr {$y - $busheight / 2.0}] $busright [expr {$y + $busheight / 2.0}]
            Port D$letter $index metal2 $busleft [expr {$y - $busheight / 2.0}] [expr {$busleft + 0.3}] [expr {$y + $busheight / 2.0}]
            incr index
        }
        set trackbottom [expr {$busy([lindex $sources end]) - $via2 / 2.0 - 0.1}]
        set tracktop [expr {($rows - 1) * $pitchy + [Half $width] + $via2 / 2.0 + 0.1}]
        foreach place [array names trackx] {
            set letter [lindex [split $place ,] 1]
            set x $trackx($place)
            Paint metal3 [expr {$x - $strap / 2.0}] $trackbottom [expr {$x + $strap / 2.0}] $tracktop
            PaintAt via2 $x $busy($letter) $via2 $via2
        }

        # VSS grid: one metal4 sheet over every row, on every stack, named at
        # the middle of its top edge. Extraction with wire resistance joins a
        # port at its net's first label in the GDS, and Magic writes plain
        # labels before ports, so the name is first drawn as a plain label,
        # ahead of the ring's li1 marks. As a port alone it would come after
        # them, and VSS would be joined at a point on the ring's li1, some
        # ohms from the grid. The port label beside it makes VSS a port, and
        # it needs an area, since only a pin shape is read back as a port.
        set top [expr {($rows - 1) * $pitchy + $railtop + $railheight}]
        Paint metal4 $busleft [expr {$sourcebottom - 0.2}] $busright $top
        set middle [Snap [expr {($busleft + $busright) / 2.0}]]
        set labely [expr {$top - 0.25}]
        Box $middle $labely $middle $labely
        label VSS c metal4
        Port VSS $index metal4 [expr {$middle + 1}] [expr {$top - 0.5}] [expr {$middle + 1.5}] $top

        # substrate ring, then every source rail run out onto it
        set bbox [list [expr {$busleft}] [expr {$trackbottom - 0.2}] $busright $top]
        set drawn [RingPaint substrate 1 $bbox VSS "" $rule(array_ring_contacts)]
        lassign [dict get $drawn loop] ringleft - ringright -
        for {set r 0} {$r < $rows} {incr r} {
            Paint metal1 [expr {$ringleft + 0.1}] [lindex $sourcerail($r) 0] [expr {$ringright - 0.1}] [lindex $sourcerail($r) 1]
        }
    }

    # drain tracks, buses, gate strap and VSS sheet, for the level above
    set found {}
    foreach place [lsort -dictionary [array names trackx]] {
        lassign [split $place ,] column letter
        dict lappend found $letter [list $column $trackx($place)]
    }
    set buses {}
    foreach letter $sources {
        dict set buses D$letter [list $busleft $busright $busy($letter)]
    }
    set arrays($name) [dict create tracks $found tracktop $tracktop buses $buses \
        centre [expr {(($columns - 1) * $pitchx + $unitwidth) / 2.0}] \
        gate [list [expr {$strapx - $strap / 2.0}] [expr {$lowest - 0.25}] [expr {$strapx + $strap / 2.0}] [expr {$highest + 0.25}]] \
        sheet [list $busleft [expr {$sourcebottom - 0.2}] $busright $top]]

    set ports [concat G [lmap letter $sources {string cat D $letter}] VSS]
    set body {}
    foreach letter $sources {
        set units [dict get $counts $letter]
        lappend body [Device_line M$letter D$letter G VSS VSS $info $width $length [expr {$units * $fingers}]]
    }
    set dummies [expr {$rows * $columns - [tcl::mathop::+ {*}[dict values $counts]]}]
    lappend body [Device_line DUMMY VSS G VSS VSS $info $width $length [expr {$dummies * $fingers}]]
    WriteNetlist $name $ports $body 1 substrate VSS
    return $name
}
