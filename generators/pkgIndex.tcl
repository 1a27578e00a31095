package ifneeded arlo 0.1 [list source [file join $dir arlo.tcl]]
