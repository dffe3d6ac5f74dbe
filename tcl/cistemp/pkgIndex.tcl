package ifneeded cistemp::post 1.0 [list source [file join $dir post.tcl]]
