# Wiring of the level above the cells: straight wires, via stacks, taps on buses

namespace eval gazlay {
    # Metals bottom up, and for each cut the pads it needs on the metal below
    # and above it, {width height}. A pad that stands alone in a stack is also
    # grown to the metal's minimum area.
    variable metals {metal1 metal2 metal3 metal4 metal5}
    variable cuts
    array set cuts {
        metal1 {cut via1 size 0.26 below {0.32 0.26} above {0.32 0.26}}
        metal2 {cut via2 size 0.28 below {0.37 0.28} above {0.33 0.33}}
        metal3 {cut via3 size 0.32 below {0.38 0.32} above {0.33 0.33}}
        metal4 {cut via4 size 1.18 below {1.18 1.18} above {1.42 1.42}}
    }
    variable areas
    array set areas {metal1 0.083 metal2 0.0676 metal3 0.24 metal4 0.24 metal5 4.0}
    variable minimum
    array set minimum {metal1 {0.32 0.26} metal2 {0.37 0.28} metal3 {0.38 0.66} metal4 {0.42 0.6} metal5 {2.0 2.0}}
}

proc gazlay::Metal {proc layer} {
    variable metals
    set index [lsearch -exact $metals $layer]
    if {$index < 0} {
        Fail $proc "'$layer' is no metal (known: [join $metals {, }])"
    }
    return $index
}

# A straight wire of the given width between two points on one line. Each
# end runs half a width past its point, so that wires meeting at a corner join.
proc gazlay::Wire {layer width x1 y1 x2 y2} {
    variable areas
    Metal wire $layer
    set half [expr {$width / 2.0}]

    # a wire too short for the metal's minimum area is lengthened about its middle
    set length [expr {abs($x2 - $x1) + abs($y2 - $y1) + $width}]
    set short [expr {$areas($layer) / $width - $length}]
    if {$short > 0} {
        set grow [expr {[SnapUp [expr {$short / 2.0}]]}]
        if {abs($y1 - $y2) < 1e-9} {
            lassign [lsort -real [list $x1 $x2]] x1 x2
            set x1 [expr {$x1 - $grow}]
            set x2 [expr {$x2 + $grow}]
        } else {
            lassign [lsort -real [list $y1 $y2]] y1 y2
            set y1 [expr {$y1 - $grow}]
            set y2 [expr {$y2 + $grow}]
        }
    }
    if {abs($y1 - $y2) < 1e-9} {
        Paint $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } elseif {abs($x1 - $x2) < 1e-9} {
        Paint $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } else {
        Fail wire "($x1, $y1) to ($x2, $y2) on $layer is neither horizontal nor vertical"
    }
}

# Wires through a list of corners {x y x y ...}
proc gazlay::Path {layer width points} {
    if {[llength $points] < 4 || [llength $points] % 2} {
        Fail path "a path needs two or more corners as {x y x y ...}, got '$points'"
    }
    for {set k 0} {$k + 3 < [llength $points]} {incr k 2} {
        lassign [lrange $points $k [expr {$k + 3}]] x1 y1 x2 y2
        Wire $layer $width $x1 $y1 $x2 $y2
    }
}

# The cuts from metal from up to metal to at (x, y), each with its pads. The
# pads between two cuts are grown to the metal's minimum area, since nothing
# else may cover them.
proc gazlay::Vias {x y from to} {
    variable metals
    variable cuts
    variable minimum
    set low [Metal vias $from]
    set high [Metal vias $to]
    if {$high <= $low} {
        Fail vias "$to is not above $from"
    }
    for {set index $low} {$index < $high} {incr index} {
        set below [lindex $metals $index]
        set above [lindex $metals [expr {$index + 1}]]
        set cut $cuts($below)
        set size [dict get $cut size]
        lassign [dict get $cut below] width height
        if {$index > $low} {
            lassign $minimum($below) wide tall
            set width [expr {max($width, $wide)}]
            set height [expr {max($height, $tall)}]
        }
        PaintAt $below $x $y $width $height
        lassign [dict get $cut above] width height
        PaintAt $above $x $y $width $height
        PaintAt [dict get $cut cut] $x $y $size $size
    }
}

# A metal2 bus {x1 x2 y} tapped at x from metal to. The bus is run on where it
# ends short of the via, on its own height.
proc gazlay::BusTap {bus x to {height 0.3}} {
    variable cuts
    lassign $bus x1 x2 y
    set reach [expr {[dict get $cuts(metal2) size] / 2.0 + 0.045}]
    set half [expr {$height / 2.0}]
    if {$x + $reach > $x2} {
        Paint metal2 [expr {$x2 - 0.1}] [expr {$y - $half}] [expr {$x + $reach}] [expr {$y + $half}]
    }
    if {$x - $reach < $x1} {
        Paint metal2 [expr {$x - $reach}] [expr {$y - $half}] [expr {$x1 + 0.1}] [expr {$y + $half}]
    }
    if {$to ne "metal2"} {
        Vias $x $y metal2 $to
    }
}

# Bus {x1 x2 y} of a net in a column or an array, in the cell's own coordinates
proc gazlay::Bus {cell net} {
    variable columns
    variable arrays
    variable shapes
    variable netlists
    if {[info exists arrays($cell)]} {
        set buses [dict get $arrays($cell) buses]
        if {[dict exists $buses $net]} {
            return [dict get $buses $net]
        }
        Fail bus "array $cell has no bus for $net"
    }
    if {![info exists columns($cell)]} {
        Fail bus "'$cell' is no column or array drawn by gazlay in this session"
    }
    foreach row [dict get $columns($cell) rows] {
        lassign $row child dy pairs
        set buses [dict create {*}[join [dict get $shapes($child) buses]]]
        dict for {port mapped} $pairs {
            if {$mapped eq $net && $port ne [dict get $netlists($child) body] && [dict exists $buses $port]} {
                return [list [dict get $shapes($child) busleft] [dict get $shapes($child) busright] \
                    [expr {[dict get $buses $port] + $dy}]]
            }
        }
    }
    Fail bus "column $cell has no bus for $net"
}

# Strap {x1 y1 x2 y2} of a net in a column, in the column's own coordinates
proc gazlay::Strap {cell net} {
    variable columns
    if {![info exists columns($cell)]} {
        Fail strap "'$cell' is no column drawn by gazlay in this session"
    }
    set straps [dict get $columns($cell) straps]
    if {![dict exists $straps $net]} {
        Fail strap "column $cell has no strap for $net"
    }
    return [dict get $straps $net]
}

# x of the strap of a net, after checking that it holds a tap at height y
proc gazlay::StrapAt {cell net y} {
    lassign [Strap $cell $net] x1 y1 x2 y2
    if {$y - 0.2 < $y1 || $y + 0.2 > $y2} {
        Fail strap "the $net strap of $cell runs from $y1 to $y2 um, which holds no tap at $y um"
    }
    return [expr {($x1 + $x2) / 2.0}]
}

# Port label of a cell: {layer x1 y1 x2 y2}
proc gazlay::LabelOf {cell net} {
    variable netlists
    if {![info exists netlists($cell)]} {
        Fail label "'$cell' is no cell drawn by gazlay in this session"
    }
    foreach label [dict get $netlists($cell) labels] {
        if {[lindex $label 0] eq $net} {
            return [lrange $label 1 end]
        }
    }
    Fail label "cell $cell has no port label $net"
}

# A plain label on a piece of metal painted under it, so that it names the
# net of whatever lies there
proc gazlay::Name {name layer x y {width 0.2} {height 0.2}} {
    PaintAt $layer $x $y $width $height
    Box [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
    label $name c $layer
}

# Bounding box {x1 y1 x2 y2} of a drawn cell, in um
proc gazlay::Bounds {cell} {
    if {![CellExists $cell]} {
        Fail bounds "no cell '$cell'"
    }
    load $cell -silent
    select top cell
    set values [box values]
    set unit [Unit]
    return [lmap value $values {expr {$value * $unit}}]
}

# A vertical wire from (x, y1) up to height y2 that is longer by extra. It
# turns once to the side (+1 right, -1 left): up to the top of a U, down to
# low, and up again at x + 2 side pitch, where it ends. Turned towards where the
# wire goes next, the two steps across cost nothing, since they come off the
# run that follows. Returns the x of the end and the wire's length.
proc gazlay::Meander {layer width x y1 y2 extra side {pitch 0.7} {low ""}} {
    Metal meander $layer
    if {$side ni {1 -1}} {
        Fail meander "side must be 1 or -1, got '$side'"
    }
    if {$low eq ""} {
        set low [expr {$y1 + $pitch}]
    }
    set rise [SnapUp [expr {$extra / 2.0}]]
    if {$rise < $pitch - 1e-9} {
        Fail meander "an extra [Trim $extra] um is under two pitches of [Trim $pitch] um, too little for a turn"
    }
    if {$low < $y1 + $width - 1e-9 || $y2 < $low - 1e-9} {
        Fail meander "the bottom of the turn at [Trim $low] um must lie between [Trim $y1] and [Trim $y2] um, clear of the start"
    }
    set high [expr {$low + $rise}]
    set step [expr {$side * $pitch}]
    set end [expr {$x + 2 * $step}]
    Path $layer $width [list $x $y1 $x $high [expr {$x + $step}] $high [expr {$x + $step}] $low $end $low $end $y2]
    set length [expr {($high - $y1) + 2 * $pitch + $rise + abs($y2 - $low)}]
    return [list $end $length]
}
