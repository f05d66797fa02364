# Shared helpers of the tcltest files

proc leftover {name} {
    return [list [gazlay::CellExists $name] [file exists [file join [gazlay::output] $name.spice]]]
}

# A bad call must fail with the message and leave neither cell nor netlist
proc refused {name call pattern} {
    set code [catch {uplevel #0 $call} message]
    if {$code != 1} {
        return "call succeeded"
    }
    if {![string match $pattern $message]} {
        return "wrong message: $message"
    }
    if {[leftover $name] ne {0 0}} {
        return "left behind: [leftover $name]"
    }
    return refused
}

proc drawn {name call} {
    set made [uplevel #0 $call]
    return [list $made {*}[leftover $name]]
}

proc netlist_lines {name} {
    set channel [open [file join [gazlay::output] $name.spice]]
    set text [read $channel]
    close $channel
    return [lrange [split [string trim $text] \n] 1 end]
}

# Magic's own full DRC on a drawn cell: the number of errors
proc drc_errors {name} {
    load $name -silent
    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set count [drc list count total]
    drc off
    return $count
}
