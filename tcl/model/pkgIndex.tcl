package ifneeded nouba::model 1.0 [list source [file join $dir model.tcl]]
