package ifneeded gazlay 0.1 [list source [file join $dir gazlay.tcl]]
