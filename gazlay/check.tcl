# Argument parsing and validation; nothing here touches the layout

proc gazlay::Fail {proc message} {
    return -code error -errorcode [list GAZLAY $proc] "gazlay::$proc: $message"
}

# Parse "-key value" pairs against a dict of defaults
proc gazlay::Options {proc defaults arguments} {
    if {[llength $arguments] % 2} {
        Fail $proc "options must come in pairs, got: $arguments"
    }
    set options $defaults
    foreach {key value} $arguments {
        set name [string range $key 1 end]
        if {[string index $key 0] ne "-" || ![dict exists $defaults $name]} {
            set known [lmap k [dict keys $defaults] {string cat - $k}]
            Fail $proc "unknown option '$key' (known: [join $known {, }])"
        }
        dict set options $name $value
    }
    dict for {name value} $options {
        if {$value eq "\0required"} {
            Fail $proc "option -$name is required"
        }
    }
    return $options
}

proc gazlay::CellName {proc name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        Fail $proc "cell name '$name' must start with a letter and hold only letters, digits and '_'"
    }
    if {[CellExists $name]} {
        Fail $proc "cell '$name' exists already"
    }
}

proc gazlay::Device {proc name {allowed {}}} {
    variable device
    if {![info exists device($name)]} {
        Fail $proc "unknown device '$name' (known: [join [lsort [array names device]] {, }])"
    }
    if {[llength $allowed] && $name ni $allowed} {
        Fail $proc "device '$name' is not allowed here (allowed: [join $allowed {, }])"
    }
    return $device($name)
}

proc gazlay::OnGrid {value} {
    variable rule
    set steps [expr {$value / $rule(grid)}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

# A size in microns between the device's bounds, on the manufacturing grid
proc gazlay::Size {proc option value least most} {
    variable rule
    if {![string is double -strict $value]} {
        Fail $proc "-$option '$value' is not a number"
    }
    if {$value < $least - 1e-9} {
        Fail $proc "-$option $value um is under the minimum of $least um"
    }
    if {$value > $most + 1e-9} {
        Fail $proc "-$option $value um is over the maximum of $most um"
    }
    if {![OnGrid $value]} {
        Fail $proc "-$option $value um is off the $rule(grid) um grid"
    }
    return $value
}

proc gazlay::Fingers {proc value} {
    if {![string is integer -strict $value]} {
        Fail $proc "-fingers '$value' is not a whole number"
    }
    if {$value < 1} {
        Fail $proc "-fingers must be 1 or more, got $value"
    }
    if {$value > 200} {
        Fail $proc "-fingers $value is more than 200"
    }
    return $value
}

# One letter per device, devices times fingers slots, every letter equally often
proc gazlay::Pattern {proc pattern devices fingers} {
    if {![regexp {^[A-Z]+$} $pattern]} {
        Fail $proc "pattern '$pattern' must be upper-case letters only"
    }
    set letters [lrange {A B C D E F G H I J K L M N O P Q R S T U V W X Y Z} 0 [expr {$devices - 1}]]
    set slots [string length $pattern]
    set used [lsort -unique [split $pattern ""]]
    if {$used ne $letters} {
        Fail $proc "pattern '$pattern' uses letters [join $used {}], but $devices devices need exactly [join $letters {}]"
    }
    if {$slots != $devices * $fingers} {
        Fail $proc "pattern '$pattern' has $slots slots, but $devices devices x $fingers fingers need [expr {$devices * $fingers}]"
    }
    foreach letter $letters {
        set count [regexp -all $letter $pattern]
        if {$count != $fingers} {
            Fail $proc "pattern '$pattern' is unbalanced: $letter appears $count times, each letter needs $fingers"
        }
    }
    return $pattern
}

proc gazlay::RingType {proc value deviceinfo} {
    if {$value eq "auto"} {
        return [dict get $deviceinfo ring]
    }
    if {$value ni {substrate nwell none}} {
        Fail $proc "-ring '$value' must be auto, substrate, nwell or none"
    }
    if {$value ne "none" && $value ne [dict get $deviceinfo ring]} {
        Fail $proc "-ring $value does not fit a device whose body needs a [dict get $deviceinfo ring] ring"
    }
    return $value
}
