package ifneeded cocap 0.1 [list source [file join $dir cocap.tcl]]
