package ifneeded twoport 1.0 [list source [file join $dir twoport.tcl]]
