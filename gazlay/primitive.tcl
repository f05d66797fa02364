# Row primitives: option checks, drawing with ring and labels, netlist

proc gazlay::NetName {proc net} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
        Fail $proc "net name '$net' must start with a letter and hold only letters, digits and '_'"
    }
    return $net
}

# Options of a row call, checked; extra adds the call's own options with their defaults
proc gazlay::RowOptions {proc name arguments {extra {}} {allowed {}}} {
    set defaults [dict merge {device \0required w \0required l \0required fingers 1 pattern "" ring auto reach 0} $extra]
    set options [Options $proc $defaults $arguments]
    CellName $proc $name
    set info [Device $proc [dict get $options device] $allowed]
    dict set options info $info
    dict set options w [Size $proc w [dict get $options w] [dict get $info wmin] [dict get $info wmax]]
    dict set options l [Size $proc l [dict get $options l] [dict get $info lmin] [dict get $info lmax]]
    dict set options fingers [Fingers $proc [dict get $options fingers]]
    dict set options ring [RingType $proc [dict get $options ring] $info]
    dict set options reach [Size $proc reach [dict get $options reach] 0 1000]
    return $options
}

# Draw one row with its ring and port labels, and write its netlist.
# -devices maps a letter to {instance drain gate source}. A terminal on the
# body net has its bus carried out to the ring and dropped onto it.
proc gazlay::Primitive {proc name args} {
    variable rule
    variable shapes
    set options [Options $proc {info \0required w \0required l \0required fingers \0required \
        pattern \0required devices \0required ring \0required ports \0required reach 0 order {}} $args]
    dict with options {}
    set bulk [dict get $info bulk]
    set slots {}
    foreach letter [split $pattern ""] {
        lassign [dict get $devices $letter] - drain gate source
        lappend slots [list $letter $drain $gate $source]
    }

    set loop {}
    Drawing $name {
        set row [Row $info $w $l $slots $reach $order]
        set signals [lsearch -all -inline -not -exact $ports $bulk]
        set next [LabelBuses $row $signals]
        set outer [dict get $row bbox]
        if {$ring eq "none"} {
            # a bare pfet row ties its own well and carries its body port on the tap
            if {[dict get $info well] ne ""} {
                set strip [WellTap $info $outer [dict get $row well]]
                Port $bulk $next metal1 {*}[dict get $strip port]
                lassign $outer x1 - x2 y2
                lassign [dict get $strip outer] left y1 right top
                set outer [list [expr {min($x1, $left)}] $y1 [expr {max($x2, $right)}] [expr {max($y2, $top)}]]
            }
        } else {
            set drawn [RingPaint $ring [dict get $info mv] $outer $bulk]
            set outer [dict get $drawn outer]
            set loop [dict get $drawn loop]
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
    set shapes($name) [dict create outer $outer buses [dict get $row buses] \
        busleft [lindex [dict get $row bbox] 0] busright [lindex [dict get $row bbox] 2] \
        ring $ring loop $loop]

    set body {}
    foreach letter [lsort [dict keys $devices]] {
        lassign [dict get $devices $letter] instance drain gate source
        lappend body [Device_line $instance $drain $gate $source $bulk $info $w $l $fingers]
    }
    WriteNetlist $name $ports $body [dict get $info mv] [dict get $info ring] $bulk
    return $name
}

# Declare a primitive whose devices are fixed, as proc gazlay::NAME
proc gazlay::Fixed {proc args} {
    set declaration [Options $proc {device \0required devices \0required ports \0required} $args]
    proc ::gazlay::$proc {name args} "FixedDraw [list $proc $declaration] \$name \$args"
}

proc gazlay::FixedDraw {proc declaration name arguments} {
    set device [dict get $declaration device]
    set devices [dict get $declaration devices]
    set letters [join [lsort [dict keys $devices]] ""]
    set options [RowOptions $proc $name $arguments [list device $device] [list $device]]
    set fingers [dict get $options fingers]
    set pattern [dict get $options pattern]
    if {$pattern eq ""} {
        set pattern [string repeat $letters $fingers]
    }
    Pattern $proc $pattern [string length $letters] $fingers
    return [Primitive $proc $name -info [dict get $options info] -w [dict get $options w] \
        -l [dict get $options l] -fingers $fingers -pattern $pattern -devices $devices \
        -ring [dict get $options ring] -ports [dict get $declaration ports] -reach [dict get $options reach]]
}
