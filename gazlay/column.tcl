# Ringed rows stacked bottom to top, the nets they share joined on metal3 straps

proc gazlay::column {name args} {
    variable rule
    variable netlists
    variable shapes
    variable columns
    set options [Options column [list rows \0required ports \0required gap $rule(ring_gap) straps {}] $args]
    CellName column $name
    set gap [Size column gap [dict get $options gap] $rule(ring_gap) 1000]

    # rows and the column nets of their ports
    set rows [dict get $options rows]
    if {[catch {llength $rows} count] || $count == 0 || $count % 2} {
        Fail column "-rows must pair every row cell with its port map, as {CELL MAP CELL MAP ...}"
    }
    set cells {}
    set renamed {}
    foreach {cell map} $rows {
        if {$cell in $cells} {
            Fail column "row $cell is given twice"
        }
        if {![CellExists $cell] || ![info exists shapes($cell)]} {
            Fail column "row '$cell' is not a row drawn by gazlay in this session"
        }
        if {[dict get $shapes($cell) ring] eq "none"} {
            Fail column "row $cell has no guard ring"
        }
        set childports [dict get $netlists($cell) ports]
        if {[catch {dict size $map}]} {
            Fail column "the map of row $cell must be pairs {PORT NET ...}, got '$map'"
        }
        dict for {port net} $map {
            if {$port ni $childports} {
                Fail column "the map of row $cell names $port, which is not a port of $cell (ports: [join $childports {, }])"
            }
            NetName column $net
        }
        set pairs {}
        foreach port $childports {
            set net [expr {[dict exists $map $port] ? [dict get $map $port] : $port}]
            dict for {other taken} $pairs {
                if {$taken eq $net} {
                    Fail column "the map of row $cell puts its ports $other and $port both on $net"
                }
            }
            dict set pairs $port $net
        }
        lappend cells $cell
        lappend renamed $pairs
    }

    # strap tracks, and the column's ports
    set straps [dict get $options straps]
    set plan [Straps $renamed $straps]
    set users [dict get $plan users]
    set ports [dict get $options ports]
    if {[catch {llength $ports} count] || $count == 0} {
        Fail column "-ports must name at least one net"
    }
    foreach port $ports {
        NetName column $port
        if {[llength [lsearch -all -exact $ports $port]] > 1} {
            Fail column "port $port is given twice"
        }
        if {![dict exists $users $port]} {
            Fail column "port $port is on no row"
        }
    }
    set shared [dict get $plan shared]
    foreach net $straps {
        if {$net ni $shared} {
            Fail column "-straps names $net, which is no net of two or more rows"
        }
    }

    # Each row's outer bottom sits gap above the outer top of the row below.
    # Two n-well rings face each other with their wells, which need more.
    set offsets {}
    set top 0.0
    set below ""
    foreach cell $cells {
        lassign [dict get $shapes($cell) outer] - bottom - high
        set kind [dict get $shapes($cell) ring]
        set space [expr {$kind eq "nwell" && $below eq "nwell" ? max($gap, $rule(nwell_spacing)) : $gap}]
        set dy [expr {[llength $offsets] ? [Snap [expr {$top + $space - $bottom}]] : 0.0}]
        lappend offsets $dy
        set top [expr {$high + $dy}]
        set below $kind
    }

    # every row must be long enough for the straps that land on it
    set strap $rule(strap)
    set strapx [dict get $plan strapx]
    set short {}
    foreach cell $cells needed [dict get $plan reach] {
        set busright [dict get $shapes($cell) busright]
        if {$needed > $busright + 1e-9} {
            lappend short [format "row %s is too short for the straps that land on it: its buses end at %.3f um and need -reach %.3f" \
                $cell $busright $needed]
        }
    }
    if {[llength $short]} {
        Fail column [join $short "; "]
    }

    # landing heights: a bus, or the sides of the ring that the strap crosses
    foreach net $shared {
        set owners [dict get $users $net]
        set landings {}
        foreach index $owners {
            set cell [lindex $cells $index]
            set dy [lindex $offsets $index]
            set port [lindex [dict keys [dict filter [lindex $renamed $index] value $net]] 0]
            if {$port eq [dict get $netlists($cell) body]} {
                lassign [dict get $shapes($cell) loop] - y1 - y2
                set half [expr {$rule(tap_width) / 2.0}]
                if {$index != [lindex $owners 0]} {
                    lappend landings [list ring [expr {$y1 + $half + $dy}]]
                }
                if {$index != [lindex $owners end]} {
                    lappend landings [list ring [expr {$y2 - $half + $dy}]]
                }
            } else {
                set buses [dict create {*}[join [dict get $shapes($cell) buses]]]
                lappend landings [list bus [expr {[dict get $buses $port] + $dy}]]
            }
        }
        dict set landed $net $landings
    }

    set strapbox {}
    Drawing $name {
        foreach cell $cells dy $offsets {
            Place $cell 0 $dy
        }

        foreach net $shared {
            set x [dict get $strapx $net]
            set heights [lsort -real [lmap landing [dict get $landed $net] {lindex $landing 1}]]
            set bottom [expr {[lindex $heights 0] - $strap / 2.0 - $rule(strap_end)}]
            set top [expr {[lindex $heights end] + $strap / 2.0 + $rule(strap_end)}]
            Paint metal3 [expr {$x - $strap / 2.0}] $bottom [expr {$x + $strap / 2.0}] $top
            dict set strapbox $net [list [expr {$x - $strap / 2.0}] $bottom [expr {$x + $strap / 2.0}] $top]
            foreach landing [dict get $landed $net] {
                lassign $landing kind y
                if {$kind eq "ring"} {
                    RingLanding $x $y
                }
                PaintAt via2 $x $y $rule(via2) $rule(via2)
            }
        }

        # port labels in the order given: on the strap, or on the one row's own label
        set index 1
        foreach port $ports {
            if {$port in $shared} {
                lassign [dict get $strapbox $port] x1 y1 x2 y2
                set middle [Snap [expr {($y1 + $y2) / 2.0}]]
                Port $port $index metal3 $x1 [expr {$middle - 0.2}] $x2 [expr {$middle + 0.2}]
            } else {
                set row [lindex [dict get $users $port] 0]
                set cell [lindex $cells $row]
                set child [lindex [dict keys [dict filter [lindex $renamed $row] value $port]] 0]
                foreach label [dict get $netlists($cell) labels] {
                    if {[lindex $label 0] eq $child} {
                        Relabel [lreplace $label 0 0 $port] $index [lindex $offsets $row]
                        break
                    }
                }
            }
            incr index
        }
    }

    # rows and straps, for the level above to find the buses and straps of its nets
    set placed {}
    foreach cell $cells dy $offsets pairs $renamed {
        lappend placed [list $cell $dy $pairs]
    }
    set columns($name) [dict create rows $placed straps $strapbox]

    # a column is no row, so gazlay::ring refuses it by its ring kind
    set body {}
    set mv 0
    foreach cell $cells pairs $renamed {
        lappend body "X$cell [join [dict values $pairs]] $cell"
        set mv [expr {$mv || [dict get $netlists($cell) mv]}]
    }
    WriteNetlist $name $ports $body $mv column {} $cells
    return $name
}

# Strap tracks of a column from the port maps of its rows, bottom row first.
# Returns the rows of every net, the strapped nets in track order, the x of
# every strap and the x out to which each row's buses must reach.
proc gazlay::Straps {renamed first} {
    variable rule

    # rows of every column net, in order of first use
    set users [dict create]
    set index 0
    foreach pairs $renamed {
        dict for {port net} $pairs {
            dict lappend users $net $index
        }
        incr index
    }

    # nets named in first take their tracks first, so that a matched pair can be given mirrored neighbours
    set shared [dict keys [dict filter $users script {net owners} {expr {[llength $owners] > 1}}]]
    set shared [Lead $first $shared]

    # Straps take the leftmost track that is free over their rows, so that
    # straps whose rows do not overlap share one.
    set tracks {}
    set track [dict create]
    foreach net $shared {
        set lo [lindex [dict get $users $net] 0]
        set hi [lindex [dict get $users $net] end]
        set chosen 0
        foreach spans $tracks {
            set free 1
            foreach span $spans {
                lassign $span from to
                if {$from <= $hi && $lo <= $to} {
                    set free 0
                }
            }
            if {$free} {
                break
            }
            incr chosen
        }
        if {$chosen == [llength $tracks]} {
            lappend tracks {}
        }
        lset tracks $chosen [concat [lindex $tracks $chosen] [list [list $lo $hi]]]
        dict set track $net $chosen
    }
    set strap $rule(strap)
    set left [expr {-$rule(bus_overhang) + $rule(strap_margin) + $strap / 2.0}]
    set strapx [dict create]
    foreach net $shared {
        dict set strapx $net [expr {$left + [dict get $track $net] * $rule(strap_pitch)}]
    }

    # a row's buses run strap_margin past the last strap that lands on it
    set reach {}
    foreach pairs $renamed {
        set needed 0.0
        dict for {port net} $pairs {
            if {$net in $shared} {
                set needed [expr {max($needed, [dict get $strapx $net] + $strap / 2.0 + $rule(strap_margin))}]
            }
        }
        lappend reach $needed
    }
    return [dict create users $users shared $shared strapx $strapx reach $reach]
}

# Via1, a metal2 pad and the via2 of a strap, on a ring's metal1 at (x, y)
proc gazlay::RingLanding {x y} {
    variable rule
    set via $rule(via1)

    # the ring's metal1 is widened under the via where it is narrower than the via
    if {$rule(ring_m1) < $via} {
        PaintAt metal1 $x $y [expr {$via + 2 * $rule(via1_m1_end)}] $via
    }
    PaintAt via1 $x $y $via $via
    PaintAt metal2 $x $y [expr {$rule(via2) + 2 * $rule(via2_m2_end)}] [expr {max($via, $rule(via2))}]
}
