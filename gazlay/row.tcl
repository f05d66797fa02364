# A row of fingers on shared diffusion, with metal buses for every net

# Islands of diffusion for slots {letter drain gate source}. A finger shares
# the strip on its left with its neighbour where the two have a net in common.
proc gazlay::Arrange {slots} {
    set islands {}
    set strips {}
    set fingers {}
    set previous ""
    set count [llength $slots]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $slots $i] letter drain gate source
        if {$previous ne "" && $previous eq $source} {
            set right $drain
        } elseif {$previous ne "" && $previous eq $drain} {
            set right $source
        } else {
            if {[llength $fingers]} {
                lappend islands [list $strips $fingers]
            }
            set strips {}
            set fingers {}

            # face the net that the next finger can share
            set right $drain
            if {$i + 1 < $count} {
                lassign [lindex $slots [expr {$i + 1}]] - nextdrain - nextsource
                if {$source in [list $nextdrain $nextsource] && $drain ni [list $nextdrain $nextsource]} {
                    set right $source
                }
            }
            lappend strips [expr {$right eq $drain ? $source : $drain}]
        }
        lappend strips $right
        lappend fingers [list $letter $gate]
        set previous $right
    }
    lappend islands [list $strips $fingers]
    return $islands
}

# Contact column of one source/drain strip: diffusion contact, li and mcon
proc gazlay::DiffStrip {contact center width} {
    variable rule
    set half [expr {$rule(contact) / 2.0}]
    set enclosure $rule(diff_contact_enclosure)
    Paint $contact [expr {$center - $half}] $enclosure [expr {$center + $half}] [expr {$width - $enclosure}]
    Paint locali [expr {$center - $half}] [expr {$enclosure - $rule(li_contact_end)}] \
        [expr {$center + $half}] [expr {$width - $enclosure + $rule(li_contact_end)}]
    Paint mcon [expr {$center - $half}] $enclosure [expr {$center + $half}] [expr {$width - $enclosure}]
}

# One poly finger from its endcap up to a contacted pad whose cut starts at bottom
proc gazlay::GateFinger {left length bottom} {
    variable rule
    set cut $rule(contact)
    set half [expr {$cut / 2.0}]
    set enclosure $rule(poly_contact_enclosure)
    # the cut sits on the grid, half a step left of centre for an odd length
    set cutleft [expr {$left + [Half [expr {$length - $cut}]]}]
    set center [expr {$cutleft + $half}]
    Paint poly $left [expr {-$rule(poly_endcap)}] [expr {$left + $length}] $bottom
    Paint poly [expr {min($left, $cutleft - $enclosure)}] [expr {$bottom - $rule(poly_contact_end)}] \
        [expr {max($left + $length, $cutleft + $cut + $enclosure)}] [expr {$bottom + $cut + $rule(poly_contact_end)}]
    Paint pc [expr {$center - $half}] $bottom [expr {$center + $half}] [expr {$bottom + $cut}]
    Paint locali [expr {$center - $half}] [expr {$bottom - $rule(li_contact_end)}] \
        [expr {$center + $half}] [expr {$bottom + $cut + $rule(li_contact_end)}]
    Paint mcon [expr {$center - $half}] $bottom [expr {$center + $half}] [expr {$bottom + $cut}]
    return $center
}

proc gazlay::Order {names} {
    set seen {}
    foreach name $names {
        if {$name ni $seen} {
            lappend seen $name
        }
    }
    return $seen
}

# Draw the row with its lower-left diffusion corner at the origin.
# Returns a dict: bbox, strips {net x}, gates {net x}, buses {net y}, islands, well.
proc gazlay::Row {info width length slots {reach 0}} {
    variable rule
    set mv [dict get $info mv]
    set diff [dict get $info diff]
    set contact [dict get $info contact]
    set spacing [expr {$mv ? $rule(mv_diff_spacing) : $rule(diff_spacing)}]

    set cut $rule(contact)
    set strip [expr {$cut + 2 * $rule(contact_to_gate)}]
    set pitch [expr {$strip + $length}]

    # gate contact pads, staggered in two rows when neighbours would be too close
    set padwidth [expr {max($length, $cut + 2 * $rule(poly_contact_enclosure))}]
    set padheight [expr {$cut + 2 * $rule(poly_contact_end)}]
    set stagger [expr {$pitch - $padwidth < $rule(poly_spacing) - 1e-9}]
    set padcut(0) [expr {$width + $rule(poly_contact_to_diff)}]
    set padcut(1) [expr {$padcut(0) + $padheight + $rule(poly_spacing)}]
    set padtop [expr {($stagger ? $padcut(1) : $padcut(0)) + $cut + $rule(poly_contact_end)}]

    set islands [Arrange $slots]
    set strips {}
    set gates {}
    set x 0.0
    set index 0
    foreach island $islands {
        lassign $island nets fingers
        set left $x
        set right [expr {$x + [llength $nets] * $strip + [llength $fingers] * $length}]
        Paint $diff $left 0 $right $width

        foreach net $nets {
            set center [expr {$x + $strip / 2.0}]
            lappend strips [list $net $center]
            DiffStrip $contact $center $width
            set x [expr {$x + $pitch}]
        }

        set x $left
        foreach finger $fingers {
            lassign $finger letter net
            set row [expr {$stagger ? $index % 2 : 0}]
            set bottom $padcut($row)
            set center [GateFinger [expr {$x + $strip}] $length $bottom]
            lappend gates [list $net $center $bottom]
            set x [expr {$x + $pitch}]
            incr index
        }
        set x [expr {$right + $spacing}]
    }
    set rowright [expr {$x - $spacing}]

    # the device's own well, so that a row drawn without a ring still has one
    set well {}
    if {[dict get $info well] ne ""} {
        set enclosure [expr {$mv ? $rule(mv_nwell_enclosure) : $rule(nwell_enclosure)}]
        set grow [expr {max($enclosure, [SnapUp [expr {($rule(nwell_width) - $width) / 2.0}]])}]
        set well [list [expr {-$enclosure}] [expr {-$grow}] [expr {$rowright + $enclosure}] [expr {$width + $grow}]]
        Paint [dict get $info well] {*}$well
    }

    # buses: gate nets above, source/drain nets below
    set bus $rule(m2_bus)
    set buspitch [expr {$bus + $rule(m2_spacing)}]
    set busleft [expr {-$rule(bus_overhang)}]
    set busright [expr {max($rowright + $rule(bus_overhang), $reach)}]
    set via $rule(via1)
    set m1half [expr {$rule(m1_strip) / 2.0}]
    set buses {}

    # a net on both a gate and a strip (a diode) gets a metal1 riser right of
    # the row, one per net, from its strip bus up to its gate bus
    set stripnets [Order [lmap s $strips {lindex $s 0}]]
    set diodes [lmap net [Order [lmap g $gates {lindex $g 0}]] {
        expr {$net in $stripnets ? $net : [continue]}
    }]
    set riserpitch [expr {$rule(m1_strip) + $rule(m1_spacing)}]
    set riserfirst [expr {[lindex $strips end 1] + $riserpitch}]
    if {[llength $diodes]} {
        set last [expr {$riserfirst + ([llength $diodes] - 1) * $riserpitch}]
        set busright [expr {max($busright, $last + $via / 2.0 + $rule(bus_overhang))}]
    }

    set y [expr {$padtop + $rule(bus_clearance)}]
    foreach net [Order [lmap g $gates {lindex $g 0}]] {
        set buscenter($net) [expr {$y + $bus / 2.0}]
        set gatebus($net) $buscenter($net)
        Paint metal2 $busleft $y $busright [expr {$y + $bus}]
        lappend buses [list $net $buscenter($net)]
        set y [expr {$y + $buspitch}]
    }
    set top [expr {$y - $rule(m2_spacing)}]
    foreach gate $gates {
        lassign $gate net xc bottom
        set stop [expr {$buscenter($net) + $via / 2.0 + $rule(via1_m1_end)}]
        Paint metal1 [expr {$xc - $m1half}] [expr {$bottom - $rule(mcon_m1_end)}] [expr {$xc + $m1half}] $stop
        PaintAt via1 $xc $buscenter($net) $via $via
    }

    set y [expr {-$rule(poly_endcap) - $rule(bus_clearance)}]
    foreach net [Order [lmap s $strips {lindex $s 0}]] {
        set buscenter($net) [expr {$y - $bus / 2.0}]
        Paint metal2 $busleft [expr {$y - $bus}] $busright $y
        lappend buses [list $net $buscenter($net)]
        set y [expr {$y - $buspitch}]
    }
    set bottom [expr {$y + $rule(m2_spacing)}]
    foreach item $strips {
        lassign $item net xc
        set stop [expr {$buscenter($net) - $via / 2.0 - $rule(via1_m1_end)}]
        Paint metal1 [expr {$xc - $m1half}] $stop [expr {$xc + $m1half}] [expr {$width - $rule(diff_contact_enclosure) + $rule(mcon_m1_end)}]
        PaintAt via1 $xc $buscenter($net) $via $via
    }

    set x $riserfirst
    foreach net $diodes {
        Paint metal1 [expr {$x - $m1half}] [expr {$buscenter($net) - $via / 2.0 - $rule(via1_m1_end)}] \
            [expr {$x + $m1half}] [expr {$gatebus($net) + $via / 2.0 + $rule(via1_m1_end)}]
        PaintAt via1 $x $buscenter($net) $via $via
        PaintAt via1 $x $gatebus($net) $via $via
        set x [expr {$x + $riserpitch}]
    }

    return [dict create bbox [list $busleft $bottom $busright $top] \
        strips $strips gates $gates buses $buses islands $islands well $well]
}

# Label each bus at its left end, in the given port order
proc gazlay::LabelBuses {row order {first 1}} {
    variable rule
    set index $first
    set left [lindex [dict get $row bbox] 0]
    set buses [dict create {*}[join [dict get $row buses]]]
    foreach net $order {
        if {![dict exists $buses $net]} {
            error "no bus for port $net"
        }
        set y [dict get $buses $net]
        set half [expr {$rule(m2_bus) / 2.0}]
        Port $net $index metal2 $left [expr {$y - $half}] [expr {$left + 0.3}] [expr {$y + $half}]
        incr index
    }
    return $index
}
