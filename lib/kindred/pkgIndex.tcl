package ifneeded kindred 0.1 [list source [file join $dir kindred.tcl]]
