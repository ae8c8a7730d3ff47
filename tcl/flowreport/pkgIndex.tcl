package ifneeded flowreport 1.0 [list source [file join $dir flowreport.tcl]]
