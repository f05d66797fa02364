# Thin layer over Magic's commands

namespace eval gazlay {
    variable origin {0 0}
}

proc gazlay::CellExists {name} {
    return [expr {[lsearch -exact [cellname list allcells] $name] >= 0}]
}

proc gazlay::Um {value} {
    return [format %.3fum $value]
}

# Every edge must be on the grid: Magic would move an edge that is not, and a
# shrunk contact or via is dropped from the GDS without a word
proc gazlay::Box {x1 y1 x2 y2} {
    variable origin
    lassign $origin dx dy
    set edges [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    foreach edge $edges {
        if {![OnGrid $edge]} {
            error "gazlay: box edge at $edge um is off the grid in \[[join $edges {, }]\]"
        }
    }
    box values {*}[lmap edge $edges {Um $edge}]
}

# Draw body with every coordinate moved by (dx, dy)
proc gazlay::Moved {dx dy body} {
    variable origin
    set saved $origin
    set origin [list $dx $dy]
    set code [catch {uplevel 1 $body} result options]
    set origin $saved
    return -options $options $result
}

proc gazlay::Paint {layer x1 y1 x2 y2} {
    Box $x1 $y1 $x2 $y2
    paint $layer
}

# Rectangle centred on (x, y)
proc gazlay::PaintAt {layer x y width height} {
    Paint $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc gazlay::Port {name index layer x1 y1 x2 y2 {use signal}} {
    variable labels
    lappend labels [list $name $layer $x1 $y1 $x2 $y2]
    Box $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    port use $use
    port class inout
}

# Repeat a child's label in the top cell, moved by dy
proc gazlay::Relabel {label index dy} {
    lassign $label net layer x1 y1 x2 y2
    set y1 [expr {$y1 + $dy}]
    set y2 [expr {$y2 + $dy}]
    Paint $layer $x1 $y1 $x2 $y2
    Port $net $index $layer $x1 $y1 $x2 $y2
}

# Start an empty cell for drawing, never reusing one from disk
proc gazlay::Open {name} {
    if {[CellExists $name]} {
        error "cell '$name' exists already"
    }
    variable labels {}
    cellname create $name
    load $name -silent
    box values 0 0 0 0
}

proc gazlay::Discard {name} {
    if {[CellExists $name]} {
        catch {load [lindex [cellname list allcells] 0] -silent}
        catch {cellname delete $name}
    }
}

# Run body to draw cell name; on any error the half-drawn cell is removed
proc gazlay::Drawing {name body} {
    drc off
    Open $name
    set code [catch {uplevel 1 $body} result options]
    if {$code == 1} {
        Discard $name
    }
    return -options $options $result
}

proc gazlay::Snap {value} {
    variable rule
    return [expr {round($value / $rule(grid)) * $rule(grid)}]
}

# Half of a length on the grid, rounded down where the exact half is off it
proc gazlay::Half {value} {
    variable rule
    return [expr {(round($value / $rule(grid)) / 2) * $rule(grid)}]
}

proc gazlay::SnapUp {value} {
    variable rule
    return [expr {ceil($value / $rule(grid) - 1e-6) * $rule(grid)}]
}
