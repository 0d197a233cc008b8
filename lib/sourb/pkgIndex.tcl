package ifneeded sourb 0.1 [list apply {{dir} {
    foreach part {kit plan netlist layout centroid model paper spice fit gmid mismatch devices core transistor amplifier size budget switch bench check study samples sensitivity} {
        source [file join $dir $part.tcl]
    }
    package provide sourb 0.1
}} $dir]
