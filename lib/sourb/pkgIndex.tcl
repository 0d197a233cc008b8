package ifneeded sourb 0.1 [list apply {{dir} {
    foreach part {kit plan netlist layout centroid} {
        source [file join $dir $part.tcl]
    }
    package provide sourb 0.1
}} $dir]
