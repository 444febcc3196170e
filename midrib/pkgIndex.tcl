package ifneeded midrib 0.1 [list source [file join $dir midrib.tcl]]
