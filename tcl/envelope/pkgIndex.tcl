package ifneeded envelope 1.0 [list source [file join $dir envelope.tcl]]
