# Guard rings: a closed tap loop with contacts, local interconnect and metal1 on every side

proc gazlay::Grow {bbox amount} {
    lassign $bbox x1 y1 x2 y2
    return [list [expr {$x1 - $amount}] [expr {$y1 - $amount}] [expr {$x2 + $amount}] [expr {$y2 + $amount}]]
}

# Paint a four-sided loop of the given width just outside inner
proc gazlay::Loop {layer inner width} {
    lassign $inner x1 y1 x2 y2
    lassign [Grow $inner $width] X1 Y1 X2 Y2
    Paint $layer $X1 $Y1 $X2 $y1
    Paint $layer $X1 $y2 $X2 $Y2
    Paint $layer $X1 $y1 $x1 $y2
    Paint $layer $x2 $y1 $X2 $y2
}

# Draw a ring of kind (substrate or nwell) on net around bbox; returns the
# outer box of what was drawn and the port box of the ring's supply. With a
# group pitch the contacts of each side are short groups at that pitch
# instead of one row along the whole side.
proc gazlay::RingPaint {kind mv bbox {net ""} {clearance ""} {grouppitch ""}} {
    variable rule
    variable ringkind
    set info $ringkind($kind)
    if {$net eq ""} {
        set net [dict get $info net]
    }
    set tap [dict get $info [expr {$mv ? "mvtap" : "tap"}]]
    set tapc [dict get $info [expr {$mv ? "mvtapc" : "tapc"}]]
    if {$clearance eq ""} {
        set clearance $rule(ring_clearance)
    }

    set inner [Grow $bbox $clearance]
    set width $rule(tap_width)
    set outer [Grow $inner $width]
    lassign $outer X1 Y1 X2 Y2
    set enclosure $rule(diff_contact_enclosure)
    set cut $rule(contact)

    Loop $tap $inner $width
    Loop locali $inner $width

    # contacts on every side, kept clear of each other at the corners
    set end 0.2
    set side [expr {$width + $cut + $end}]
    set bottom [list [expr {$X1 + $end}] [expr {$Y1 + $enclosure}] [expr {$X2 - $end}] [expr {$Y1 + $enclosure + $cut}]]
    set top [list [expr {$X1 + $end}] [expr {$Y2 - $enclosure - $cut}] [expr {$X2 - $end}] [expr {$Y2 - $enclosure}]]
    set left [list [expr {$X1 + $enclosure}] [expr {$Y1 + $side}] [expr {$X1 + $enclosure + $cut}] [expr {$Y2 - $side}]]
    set right [list [expr {$X2 - $enclosure - $cut}] [expr {$Y1 + $side}] [expr {$X2 - $enclosure}] [expr {$Y2 - $side}]]
    foreach piece [list $bottom $top $left $right] {
        foreach group [ContactGroups $piece $grouppitch] {
            Paint $tapc {*}$group
            Paint mcon {*}$group
        }
    }
    Loop metal1 [Grow $outer [expr {-$width}]] $width

    # The supply name on the li1 of every side, over the tap and clear of the
    # contacts, marks the loop as a ring for checks/rings.py. It names the net
    # the loop is already on, so extraction and LVS see nothing new. A label on
    # the tap itself would not do, because Magic reads every tap label back from
    # GDS as p+ and so cuts it off an n+ ring.
    set edge 0.03
    set middlex [Snap [expr {($X1 + $X2) / 2.0}]]
    set middley [Snap [expr {($Y1 + $Y2) / 2.0}]]
    foreach {x y} [list $middlex [expr {$Y1 + $edge}] $middlex [expr {$Y2 - $edge}] \
            [expr {$X1 + $edge}] $middley [expr {$X2 - $edge}] $middley] {
        Box $x $y $x $y
        label $net c locali
    }

    set drawn $outer
    if {$kind eq "nwell"} {
        set drawn [Grow $outer [expr {$mv ? $rule(mv_nwell_tap_enclosure) : $rule(nwell_enclosure)}]]
        Paint nwell {*}$drawn
    }
    set portbox [list [expr {$X1 + $end}] $Y1 [expr {$X1 + $end + 0.5}] [expr {$Y1 + $width}]]
    return [dict create outer $drawn loop $outer port $portbox]
}

# A contact row split into groups of array_tap_contact at the given pitch
# along its long side, centred on the row; the whole row without a pitch
proc gazlay::ContactGroups {piece pitch} {
    variable rule
    if {$pitch eq ""} {
        return [list $piece]
    }
    lassign $piece x1 y1 x2 y2
    set across [expr {$x2 - $x1 < $y2 - $y1}]
    lassign [expr {$across ? [list $y1 $y2] : [list $x1 $x2]}] start end
    set length $rule(array_tap_contact)
    set count [expr {int(($end - $start - $length) / $pitch + 1e-9) + 1}]
    set first [Snap [expr {($start + $end - ($count - 1) * $pitch - $length) / 2.0}]]
    set groups {}
    for {set k 0} {$k < $count} {incr k} {
        set low [expr {$first + $k * $pitch}]
        set high [expr {$low + $length}]
        lappend groups [expr {$across ? [list $x1 $low $x2 $high] : [list $low $y1 $high $y2]}]
    }
    return $groups
}

# Tie the well of a row drawn without a ring: an n-tap strip under bbox, where
# the bottom side of a ring would run, and the row's well stretched down over
# it. Returns the outer box of what was drawn and the port box of the supply.
proc gazlay::WellTap {info bbox well} {
    variable rule
    variable ringkind
    set mv [dict get $info mv]
    set kind $ringkind(nwell)
    set tap [dict get $kind [expr {$mv ? "mvtap" : "tap"}]]
    set tapc [dict get $kind [expr {$mv ? "mvtapc" : "tapc"}]]
    lassign $bbox x1 y1 x2 y2
    set top [expr {$y1 - $rule(ring_clearance)}]
    set bottom [expr {$top - $rule(tap_width)}]
    set end 0.2
    set enclosure $rule(diff_contact_enclosure)

    Paint $tap $x1 $bottom $x2 $top
    Paint locali $x1 $bottom $x2 $top
    set contact [list [expr {$x1 + $end}] [expr {$bottom + $enclosure}] \
        [expr {$x2 - $end}] [expr {$bottom + $enclosure + $rule(contact)}]]
    Paint $tapc {*}$contact
    Paint mcon {*}$contact
    Paint metal1 $x1 $bottom $x2 $top

    set grow [expr {$mv ? $rule(mv_nwell_tap_enclosure) : $rule(nwell_enclosure)}]
    lassign $well left - right welltop
    set drawn [list [expr {min($left, $x1 - $grow)}] [expr {$bottom - $grow}] \
        [expr {max($right, $x2 + $grow)}] $welltop]
    Paint [dict get $info well] {*}$drawn
    set port [list [expr {$x1 + $end}] $bottom [expr {$x1 + $end + 0.5}] $top]
    return [dict create outer $drawn port $port]
}

# Wrap an existing cell in a guard ring of its own
proc gazlay::ring {name args} {
    variable netlists
    set options [Options ring {type \0required around \0required net ""} $args]
    CellName ring $name
    set kind [dict get $options type]
    if {$kind ni {substrate nwell}} {
        Fail ring "-type '$kind' must be substrate or nwell"
    }
    set inner [dict get $options around]
    if {![CellExists $inner] || ![info exists netlists($inner)]} {
        Fail ring "-around '$inner' is not a cell drawn by gazlay"
    }
    set innerports [dict get $netlists($inner) ports]
    set mv [dict get $netlists($inner) mv]
    set body [dict get $netlists($inner) body]
    set needed [dict get $netlists($inner) ring]
    if {$kind ne $needed} {
        Fail ring "-type $kind does not fit $inner, whose body needs a $needed ring"
    }
    set net [dict get $options net]
    if {$net eq ""} {
        set net $body
    }
    if {$net ne $body} {
        Fail ring "-net $net leaves the body port $body of $inner unconnected"
    }

    Drawing $name {
        box values 0 0 0 0
        getcell $inner child 0um 0um parent 0um 0um
        set bbox [lmap v [box values] {expr {$v * [Unit]}}]
        set ring [RingPaint $kind $mv $bbox $net]
        set ports {}
        foreach label [dict get $netlists($inner) labels] {
            set port [lindex $label 0]
            if {$port ne $net} {
                lappend ports $port
                Relabel $label [llength $ports] 0
            }
        }
        lappend ports $net
        Port $net [llength $ports] metal1 {*}[dict get $ring port]
    }
    set lines [list "X$inner [join $innerports] $inner"]
    WriteNetlist $name $ports $lines $mv $kind $net [list $inner]
    return $name
}

# Size of one Magic internal unit in microns
proc gazlay::Unit {} {
    box values 0um 0um 1um 1um
    set steps [lindex [box values] 2]
    box values 0 0 0 0
    return [expr {1.0 / $steps}]
}
