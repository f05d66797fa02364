# SPICE subcircuits that the layouts must match

proc gazlay::Device_line {name drain gate source bulk info width length fingers} {
    return [format "X%s %s %s %s %s %s W=%s L=%s m=%d" $name $drain $gate $source $bulk \
        [dict get $info model] $width $length $fingers]
}

# Write NAME.spice with the children's subcircuits ahead of its own
proc gazlay::WriteNetlist {name ports body mv ring bulk {children {}}} {
    variable netlists
    variable outdir
    variable labels
    set text {}
    foreach child $children {
        append text [dict get $netlists($child) text] "\n"
    }
    append text ".subckt $name [join $ports]\n"
    foreach line $body {
        append text "$line\n"
    }
    append text ".ends $name\n"
    set netlists($name) [dict create ports $ports text $text mv $mv labels $labels ring $ring body $bulk]

    set file [file join $outdir $name.spice]
    set channel [open $file w]
    puts $channel "* $name, written by gazlay from its generator call"
    puts -nonewline $channel $text
    close $channel
    return $file
}
