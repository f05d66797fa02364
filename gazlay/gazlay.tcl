# gazlay: analog layout generators for SKY130 in Magic

package provide gazlay 0.1

namespace eval gazlay {
    variable home [file dirname [file normalize [info script]]]
    variable outdir .
    variable netlists
    array set netlists {}
    namespace export mos quad cascode cmos column stack drivers csarray centroid dacmap daccounts ring output
}

source [file join $gazlay::home rules.tcl]
source [file join $gazlay::home check.tcl]
source [file join $gazlay::home draw.tcl]
source [file join $gazlay::home row.tcl]
source [file join $gazlay::home netlist.tcl]
source [file join $gazlay::home ring.tcl]
source [file join $gazlay::home primitive.tcl]
source [file join $gazlay::home mos.tcl]
source [file join $gazlay::home quad.tcl]
source [file join $gazlay::home cascode.tcl]
source [file join $gazlay::home cmos.tcl]
source [file join $gazlay::home column.tcl]
source [file join $gazlay::home stack.tcl]
source [file join $gazlay::home drivers.tcl]
source [file join $gazlay::home csarray.tcl]
source [file join $gazlay::home route.tcl]

# Folder that receives the SPICE subcircuits
proc gazlay::output {{dir ""}} {
    variable outdir
    if {$dir ne ""} {
        file mkdir $dir
        set outdir $dir
    }
    return $outdir
}
