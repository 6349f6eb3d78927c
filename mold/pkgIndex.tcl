package ifneeded mold 0.1 [list source [file join $dir mold.tcl]]
