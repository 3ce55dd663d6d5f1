package ifneeded nouba::logic 1.0 [list source [file join $dir logic.tcl]]
