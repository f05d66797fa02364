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

proc gazlay::Box {x1 y1 x2 y2} {
    variable origin
    lassign $origin dx dy
    box values [Um [expr {$x1 + $dx}]] [Um [expr {$y1 + $dy}]] [Um [expr {$x2 + $dx}]] [Um [expr {$y2 + $dy}]]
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
