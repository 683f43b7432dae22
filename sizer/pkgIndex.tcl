package ifneeded sizer 0.1 [list source [file join $dir sizer.tcl]]
