# A row of fingers of any kit device, devices interleaved by the pattern

proc gazlay::mos {name args} {
    set options [RowOptions mos $name $args {nets "" order ""}]
    set info [dict get $options info]
    set fingers [dict get $options fingers]
    set ring [dict get $options ring]
    set bulk [dict get $info bulk]

    set pattern [dict get $options pattern]
    if {$pattern eq ""} {
        set pattern [string repeat A $fingers]
    }
    if {![regexp {^[A-Z]+$} $pattern]} {
        Fail mos "pattern '$pattern' must be upper-case letters only"
    }
    set letters [lsort -unique [split $pattern ""]]
    set count [llength $letters]
    Pattern mos $pattern $count $fingers

    set nets [dict get $options nets]
    if {$nets eq ""} {
        foreach letter $letters {
            if {$count == 1} {
                dict set nets $letter {D G S}
            } else {
                dict set nets $letter [list D$letter G$letter S]
            }
        }
    }
    if {[catch {dict size $nets}] || [lsort [dict keys $nets]] ne $letters} {
        Fail mos "-nets must give {drain gate source} for exactly the letters [join $letters {}]"
    }
    set devices {}
    foreach letter $letters {
        set terminals [dict get $nets $letter]
        if {[llength $terminals] != 3} {
            Fail mos "-nets entry for $letter must be {drain gate source}, got '$terminals'"
        }
        foreach net $terminals {
            NetName mos $net
            if {$net eq $bulk && $ring eq "none"} {
                Fail mos "net $bulk is the body net, which only the ring can reach; -ring none leaves it open"
            }
        }
        # a MOS capacitor has drain and source on the body, and its gate is the plate
        lassign $terminals drain gate source
        if {$drain eq $source && $drain ne $bulk} {
            Fail mos "device $letter has drain and source both on $drain, which only the body net $bulk may have"
        }
        dict set devices $letter [list M$letter $drain $gate $source]
    }
    set ports [RowPorts $nets $bulk]

    # buses of the -order nets nearest the diffusion, so that a matched pair's buses can sit side by side
    set order [dict get $options order]
    foreach net $order {
        if {$net ni $ports} {
            Fail mos "-order names $net, which is no net of the row (nets: [join $ports {, }])"
        }
    }
    return [Primitive mos $name -info $info -w [dict get $options w] -l [dict get $options l] \
        -fingers $fingers -pattern $pattern -devices $devices -ring $ring -ports $ports \
        -reach [dict get $options reach] -order $order]
}

# Ports of a row of devices {letter {drain gate source} ...}: its nets in order of first use, then the body
proc gazlay::RowPorts {nets bulk} {
    set ports {}
    foreach letter [lsort [dict keys $nets]] {
        foreach net [dict get $nets $letter] {
            if {$net ni $ports && $net ne $bulk} {
                lappend ports $net
            }
        }
    }
    lappend ports $bulk
    return $ports
}
