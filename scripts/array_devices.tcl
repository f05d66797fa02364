# Device map of a source array: the name that Magic's ext2spice gives each
# device, with its gate position and terminal nets, one line each
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/array_devices.tcl
# with GDS (the layout), CELL (its top cell) and MAP (the file to write) in the environment

proc die {message} {
    puts stderr "array_devices: $message"
    exit 1
}

if {[catch {
    set gds [file normalize $env(GDS)]
    set cell $env(CELL)
    set map [file normalize $env(MAP)]
    set folder [file normalize [file dirname $map]/$cell.extraction]
    file mkdir $folder
    cd $folder
    foreach old [glob -nocomplain *] {
        file delete $old
    }

    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        die "$gds holds no cell $cell"
    }
    load $cell
    select top cell
    expand
    set unit [cif scale out]

    # Only the gate net is extracted with resistance. Each device then has a
    # gate tap of its own, which the .res.ext file places at the device.
    extract all
    extresist simplify off
    extresist threshold 0
    extresist tolerance 1e-6
    extresist include G
    extresist all
    ext2spice lvs
    ext2spice extresist on
    ext2spice -o devices.spice

    # gate tap -> lower left corner of the gate, in um
    set channel [open $cell.res.ext]
    while {[gets $channel line] >= 0} {
        if {![string match "device *" $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set gate [string trim [lindex $words 8] \"]
        if {![regexp {^G\.t([0-9]+)$} $gate -> tap]} {
            die "device without a gate tap in $cell.res.ext: $line"
        }
        if {[info exists place($tap)]} {
            die "gate tap $tap found twice in $cell.res.ext"
        }
        set place($tap) [list [expr {[lindex $words 3] * $unit}] [expr {[lindex $words 4] * $unit}]]
    }
    close $channel

    set lines {}
    set channel [open devices.spice]
    while {[gets $channel line] >= 0} {
        if {![regexp {^X[0-9]+ } $line]} {
            continue
        }
        lassign [regexp -all -inline {\S+} $line] name first gate second
        if {![regexp {^G\.t([0-9]+)$} $gate -> tap] || ![info exists place($tap)]} {
            die "no gate position for $name ($gate)"
        }
        lassign $place($tap) x y
        lappend lines [format "%s %s %.3f %.3f %s %s" $name $tap $x $y $first $second]
        unset place($tap)
    }
    close $channel
    if {[llength $lines] == 0} {
        die "ext2spice wrote no device"
    }
    if {[array size place] > 0} {
        die "[array size place] gate taps of $cell.res.ext have no device in the netlist"
    }

    set channel [open $map w]
    puts $channel "# $cell: device, gate tap, gate corner x and y (um), nets of its first and second terminal"
    puts $channel [join $lines \n]
    close $channel
} message]} {
    die $message
}
puts "array_devices: [llength $lines] devices of $cell"
quit -noprompt
