# Rows of fingers: the generic row and the helpers the named primitives share

proc gazlay::NetName {proc net} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
        Fail $proc "net name '$net' must start with a letter and hold only letters, digits and '_'"
    }
    return $net
}

# Draw the row, its ring and labels, and write the netlist.
# devices: dict letter -> {instance drain gate source}. A terminal on the body
# net has its bus carried out to the ring and dropped onto it.
proc gazlay::Primitive {proc name info width length fingers pattern devices ring ports {reach 0}} {
    variable rule
    set bulk [dict get $info bulk]
    set slots {}
    foreach letter [split $pattern ""] {
        lassign [dict get $devices $letter] - drain gate source
        lappend slots [list $letter $drain $gate $source]
    }

    Drawing $name {
        set row [Row $info $width $length $slots $reach]
        set signals [lsearch -all -inline -not -exact $ports $bulk]
        set next [LabelBuses $row $signals]
        set outer [dict get $row bbox]
        if {$ring ne "none"} {
            set drawn [RingPaint $ring [dict get $info mv] $outer]
            set outer [dict get $drawn outer]
            Port $bulk $next metal1 {*}[dict get $drawn port]

            set ringleft [lindex [dict get $drawn loop] 0]
            set busleft [lindex [dict get $row bbox] 0]
            foreach bus [dict get $row buses] {
                lassign $bus net y
                if {$net eq $bulk} {
                    set half [expr {$rule(m2_bus) / 2.0}]
                    Paint metal2 [expr {$ringleft - 0.1}] [expr {$y - $half}] $busleft [expr {$y + $half}]
                    PaintAt via1 [expr {$ringleft + $rule(tap_width) / 2.0}] $y $rule(via1) $rule(via1)
                }
            }
        }
    }
    variable shapes
    set shapes($name) [dict create outer $outer buses [dict get $row buses] \
        busleft [lindex [dict get $row bbox] 0] busright [lindex [dict get $row bbox] 2]]

    set body {}
    foreach letter [lsort [dict keys $devices]] {
        lassign [dict get $devices $letter] instance drain gate source
        lappend body [Device_line $instance $drain $gate $source $bulk $info $width $length $fingers]
    }
    WriteNetlist $name $ports $body [dict get $info mv] [dict get $info ring] $bulk
    return $name
}

# Options of a primitive with fixed devices: returns info, width, length,
# fingers, ring and pattern, the pattern defaulting to the letters repeated
proc gazlay::FixedOptions {proc name arguments device letters} {
    set options [Options $proc [list device $device w \0required l \0required fingers 1 pattern "" ring auto] $arguments]
    CellName $proc $name
    set info [Device $proc [dict get $options device] [list $device]]
    set width [Size $proc w [dict get $options w] [dict get $info wmin] [dict get $info wmax]]
    set length [Size $proc l [dict get $options l] [dict get $info lmin] [dict get $info lmax]]
    set fingers [Fingers $proc [dict get $options fingers]]
    set ring [RingType $proc [dict get $options ring] $info]
    set pattern [dict get $options pattern]
    if {$pattern eq ""} {
        set pattern [string repeat $letters $fingers]
    }
    Pattern $proc $pattern [string length $letters] $fingers
    return [list $info $width $length $fingers $ring $pattern]
}

proc gazlay::mos {name args} {
    set options [Options mos {device \0required w \0required l \0required fingers 1 pattern "" nets "" ring auto} $args]
    CellName mos $name
    set info [Device mos [dict get $options device]]
    set width [Size mos w [dict get $options w] [dict get $info wmin] [dict get $info wmax]]
    set length [Size mos l [dict get $options l] [dict get $info lmin] [dict get $info lmax]]
    set fingers [Fingers mos [dict get $options fingers]]
    set ring [RingType mos [dict get $options ring] $info]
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
    set ports {}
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
            if {$net ni $ports && $net ne $bulk} {
                lappend ports $net
            }
        }
        lassign $terminals drain gate source
        if {$drain eq $source} {
            Fail mos "device $letter has drain and source both on $drain"
        }
        dict set devices $letter [list M$letter $drain $gate $source]
    }
    lappend ports $bulk
    return [Primitive mos $name $info $width $length $fingers $pattern $devices $ring $ports]
}
