# The sign-off configuration lists exactly the cases in tests/cases

test cases-listed {every case file is a signed-off cell and every cell has a case file} -body {
    set channel [open [file join $root signoff gazlay.toml]]
    set text [read $channel]
    close $channel
    if {![regexp {cells\s*=\s*\[([^\]]*)\]} $text - list]} {
        error "no cells list in signoff/gazlay.toml"
    }
    set listed [lsort [regexp -all -inline {[A-Za-z0-9_]+} $list]]
    set files [lsort [lmap file [glob -directory [file join $root tests cases] *.tcl] {file rootname [file tail $file]}]]
    list [expr {$listed eq $files}] [llength $files]
} -match glob -result {1 *}
