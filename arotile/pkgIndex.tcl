package ifneeded arotile 0.1 [list source [file join $dir arotile.tcl]]
