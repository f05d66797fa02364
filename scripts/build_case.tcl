# Build one primitive case in batch Magic: NAME.mag, NAME.gds and NAME.spice
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/build_case.tcl
# with CASE (the case file) and BUILD (the build folder) in the environment

proc die {message} {
    puts stderr "build_case: $message"
    exit 1
}

if {[catch {
    set case $env(CASE)
    set build $env(BUILD)
    lappend auto_path [file normalize gazlay]
    package require gazlay

    set name [file rootname [file tail $case]]
    foreach folder {mag gds spice} {
        file mkdir [file join $build $folder]
    }
    gazlay::output [file join $build spice]

    source $case
    if {![gazlay::CellExists $name]} {
        die "$case made no cell named '$name' after its file"
    }
    load $name -silent
    select top cell
    set here [pwd]
    set build [file normalize $build]
    cd [file join $build mag]
    writeall force {*}[lsearch -all -inline -not -exact [cellname list allcells] (UNNAMED)]
    gds write [file join $build gds $name.gds]
    cd $here
} message]} {
    die $message
}
puts "build_case: $name done"
quit -noprompt
