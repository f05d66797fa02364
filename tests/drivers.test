# Drivers of a current cell: bad calls draw nothing, the NAND rows follow the schematic widths

set driverrows {nlo plo plob ndata pdata pkeep plat nlat nkeep}

# rows of a drivers call whose cell or netlist is still there
proc rows_left {name} {
    set left {}
    foreach row $::driverrows {
        if {[leftover ${name}_$row] ne {0 0}} {
            lappend left $row
        }
    }
    return $left
}

# W, L and m of the devices of each given row, from the netlist, and the row's letters
proc row_sizes {name rows} {
    set found {}
    set row ""
    foreach line [netlist_lines $name] {
        if {![regexp "^\\.subckt ${name}_(\\S+) " $line - row] && [string match .ends* $line]} {
            set row ""
        }
        if {$row in $rows && [regexp {^XM([A-Z]) .* W=(\S+) L=(\S+) m=(\d+)$} $line - letter width length fingers]} {
            dict set found $row $letter [list $width $length $fingers]
        }
    }
    return [lmap row $rows {
        list $row {*}[lsort -unique [dict values [dict get $found $row]]] [join [dict keys [dict get $found $row]] ""]
    }]
}

# Options

test drivers-option-unknown {an unknown option} -body {
    refused drv_unknown {gazlay::drivers drv_unknown -wsw 4 -wlo 4 -weight 4} "*unknown option '-weight' (known: -wsw, -wlo)*"
} -result refused

test drivers-option-no-value {an option without its value} -body {
    refused drv_novalue {gazlay::drivers drv_novalue -wsw 4 -wlo} "gazlay::drivers: options must come in pairs*"
} -result refused

test drivers-option-missing {a width left out} -body {
    refused drv_missing {gazlay::drivers drv_missing -wsw 4} "gazlay::drivers: option -wlo is required"
} -result refused

test drivers-not-number {a width that is not a number} -body {
    refused drv_word {gazlay::drivers drv_word -wsw four -wlo 4} "gazlay::drivers: -wsw 'four' is not a number"
} -result refused

test drivers-under-minimum {a width just under the 0.42 um device minimum} -body {
    refused drv_narrow {gazlay::drivers drv_narrow -wsw 4 -wlo 0.415} "*-wlo 0.415 um is under the minimum of 0.42 um"
} -result refused

test drivers-off-grid {a width off the grid} -body {
    refused drv_grid {gazlay::drivers drv_grid -wsw 4.002 -wlo 4} "*-wsw 4.002 um is off the 0.005 um grid"
} -result refused

test drivers-name-taken {a row name that is taken stops the call before anything is drawn} -body {
    gazlay::mos drv_taken_nkeep -device nfet_01v8 -w 1 -l 0.15
    list [refused drv_taken {gazlay::drivers drv_taken -wsw 4 -wlo 4} "*cell 'drv_taken_nkeep' exists already"] \
        [rows_left drv_taken]
} -result {refused nkeep}

# Widths that cannot be split

test drivers-split-data-pulldown {3 x 16.01 / 16 = 3.001875 um is off the grid at 4, 2 and 1 fingers} -body {
    list [refused drv_split {gazlay::drivers drv_split -wsw 16.01 -wlo 16} \
        "gazlay::drivers: the data NAND pull-downs of -wsw 16.01 are 3.001875 um wide, which splits into no 4, 2, 1 fingers of 0.42 to 100 um on the 0.005 um grid"] \
        [rows_left drv_split]
} -result {refused {}}

test drivers-split-lo-pa {3 x 1.01 / 4 = 0.7575 um is under 0.42 um at 4 and 2 fingers and off the grid at 1} -body {
    list [refused drv_lopa {gazlay::drivers drv_lopa -wsw 1 -wlo 1.01} "*the LO NAND PA devices of -wlo 1.01 are 0.7575 um wide*"] \
        [rows_left drv_lopa]
} -result {refused {}}

test drivers-split-too-wide {1000 / 2 = 500 um is over 100 um a finger even at 4 fingers} -body {
    list [refused drv_wide {gazlay::drivers drv_wide -wsw 1000 -wlo 16} "*the data NAND PA devices of -wsw 1000 are 500 um wide*"] \
        [rows_left drv_wide]
} -result {refused {}}

test drivers-discard {rows drawn before a later step fails are removed with their netlists} -setup {
    rename ::gazlay::column ::gazlay::column_saved
    proc ::gazlay::column {name args} {
        error "column stopped"
    }
} -body {
    list [catch {gazlay::drivers drv_late -wsw 4 -wlo 4} message] $message [rows_left drv_late] [leftover drv_late]
} -cleanup {
    rename ::gazlay::column {}
    rename ::gazlay::column_saved ::gazlay::column
} -result {1 {column stopped} {} {0 0}}

# Finger splits and patterns

test drivers-fingers {four fingers where they fit, else two or one} -body {
    lmap width {12 1.68 1.66 2.25 0.84 1.675 0.63} {gazlay::NandFingers test pfet_01v8 $width}
} -result {{3 4} {0.42 4} {0.83 2} {1.125 2} {0.42 2} {1.675 1} {0.63 1}}

test drivers-stacks {pull-down stacks turn every other unit, so that neighbours share a strip} -body {
    lmap units {ABBABAAB ABBA AB} {gazlay::NandStacks $units}
} -result {ABCFEDDEFCBADEFCBAABCFED ABCFEDDEFCBA ABCFED}

# Netlists at the widths of the drivers schematic

test drivers-b1 {weight 1: data PA max(1/2, 1) = 1 um in 2 x 0.5, pull-downs max(3/16, 0.63) and max(3/8, 0.63) = 0.63 um, LO PA 3/4 = 0.75 um in 1} -body {
    gazlay::drivers drv_b1 -wsw 1 -wlo 1
    row_sizes drv_b1 {nlo plo ndata pdata}
} -result {{nlo {0.63 0.15 1} ABCDEF} {plo {0.75 0.15 1} AB} {ndata {0.63 0.15 1} ABCDEF} {pdata {0.5 0.15 2} AB}}

test drivers-wsw-wlo {wsw 8 and wlo 2: data PA 4 um in 4 x 1, data pull-downs 1.5 um in 2 x 0.75, LO PA 1.5 um in 2 x 0.75, LO pull-downs 0.75 um in 1} -body {
    gazlay::drivers drv_mixed -wsw 8 -wlo 2
    row_sizes drv_mixed {nlo plo ndata pdata}
} -result {{nlo {0.75 0.15 1} ABCDEF} {plo {0.75 0.15 2} AB} {ndata {0.75 0.15 2} ABCDEF} {pdata {1 0.15 4} AB}}

test drivers-fixed-rows {the latch and keeper rows keep their sizes at weight 1} -body {
    row_sizes drv_b1 {plob pkeep plat nlat nkeep}
} -result {{plob {0.42 0.15 1} AB} {pkeep {0.42 0.5 1} AB} {plat {0.42 0.15 1} ABCDEFGHIJKLMNO} {nlat {0.42 0.15 1} ABCDEFGHIJKLMNOP} {nkeep {0.42 0.5 1} AB}}
