# Extract one cell from its GDS twice in batch Magic, with capacitance only and
# with wire resistance on every net:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/rc_extract.tcl
# with CELL, GDS and FOLDER in the environment. Writes FOLDER/CELL.c.spice,
# FOLDER/CELL.rc.spice and FOLDER/CELL.names for scripts/rc_reduce.py.

proc die {message} {
    puts stderr "rc_extract: $message"
    exit 1
}

# Labels of the top cell itself, as {text layer} pairs
proc top_labels {} {
    select top cell
    lassign [box values] left bottom right top
    box values [expr {$left - 10}] [expr {$bottom - 10}] [expr {$right + 10}] [expr {$top + 10}]
    select clear
    select area labels
    set labels {}
    foreach label [lindex [what -list] 1] {
        if {[lindex $label 2] eq ""} {
            lappend labels [lrange $label 0 1]
        }
    }
    select clear
    return $labels
}

# Select the label that findlabel finds first, and no other
proc select_label {text} {
    findlabel $text
    select area labels
    set found [lindex [what -list] 1]
    if {[llength $found] != 1 || [lindex $found 0 0] ne $text || [lindex $found 0 2] ne ""} {
        die "label $text cannot be told apart from $found"
    }
}

# Default name of every net that a subcell's label names, from an .ext file
proc write_names {ext path} {
    set input [open $ext]
    set output [open $path w]
    set names {}
    while {[gets $input line] >= 0} {
        switch -- [lindex $line 0] {
            node {
                set name [lindex $line 1]
                set place {}
                foreach coordinate [lrange $line 4 5] {
                    lappend place [expr {$coordinate < 0 ? "n[expr {-$coordinate}]" : $coordinate}]
                }
                dict set names $name [list "a_[join $place _]" $name]
            }
            equiv {
                lassign [lrange $line 1 2] name other
                if {[dict exists $names $name]} {
                    dict lappend names $name $other
                }
            }
        }
    }
    dict for {name words} $names {
        if {[string first . $name] >= 0} {
            puts $output $words
        }
    }
    close $input
    close $output
}

if {[catch {
    set cell $env(CELL)
    set gds [file normalize $env(GDS)]
    set folder [file normalize $env(FOLDER)]
    if {![file readable $gds]} {
        die "no GDS at $gds"
    }
    file mkdir $folder
    cd $folder

    crashbackups stop
    drc off
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        die "$gds holds no cell $cell"
    }
    load $cell -silent

    # A port with several labels is tied at its first label only, as in
    # signoff's extraction. Ties at every label would short a resistive net
    # between them.
    set counts {}
    foreach label [top_labels] {
        dict incr counts [lindex $label 0]
    }
    dict for {text count} $counts {
        if {$count < 2} {
            continue
        }
        set port ""
        for {set index 0} {$index < $count} {incr index} {
            select_label $text
            if {[port exists]} {
                set port [port index]
            }
            setlabel text rc_label_$index
            select clear
        }
        for {set index 1} {$index < $count} {incr index} {
            select_label rc_label_$index
            delete
            select clear
        }
        select_label rc_label_0
        setlabel text $text
        if {$port ne "" && ![port exists]} {
            port make $port
        }
        select clear
        puts "rc_extract: $text tied at the first of its $count labels"
    }

    # A second label on a net ties the net at both places in the resistive
    # extraction, so the extraction keeps the top cell's labels only, as
    # signoff's does. The subcells' labels, flattened with their instance path
    # (cell_msb_sc_0.x), go to CELL.names beside the name Magic gives the net
    # without them (a_X_Y, from the place of the net's first tile).
    flatten ${cell}_names
    load ${cell}_names -silent
    select top cell
    extract all
    write_names ${cell}_names.ext $cell.names

    foreach sub [cellname list allcells] {
        if {$sub in [list $cell ${cell}_names (UNNAMED)]} {
            continue
        }
        load $sub -silent
        select top cell
        lassign [box values] left bottom right top
        box values [expr {$left - 10}] [expr {$bottom - 10}] [expr {$right + 10}] [expr {$top + 10}]
        erase labels
    }
    load $cell -silent
    flatten ${cell}_flat
    load ${cell}_flat -silent
    foreach label [top_labels] {
        if {[string first . [lindex $label 0]] >= 0} {
            die "subcell label [lindex $label 0] is left in the flattened cell"
        }
    }
    select top cell

    # capacitance only
    extract do local
    extract do capacitance
    extract do coupling
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o $cell.c.spice

    # with resistance on every net, unsimplified
    extresist simplify off
    extresist threshold 0
    extresist tolerance 1e-6
    extresist all
    ext2spice extresist on
    ext2spice -o $cell.rc.spice
} message]} {
    die $message
}
foreach view {c rc} {
    if {![file exists $cell.$view.spice] || ![file size $cell.$view.spice]} {
        die "Magic wrote no $cell.$view.spice"
    }
}
puts "rc_extract: $cell done"
quit -noprompt
