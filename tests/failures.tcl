# Failure blocks of a tcltest printout

# Return {case kind ...} for every failed case of a tcltest printout. A case that only
# missed its expected result or output is an assertion; anything else that tcltest reports
# (an error, a setup or cleanup failure, a wrong return code) is an error.
proc failures {output} {
    set result {}
    set name ""
    foreach line [split $output \n] {
        if {$name eq ""} {
            if {[regexp {^==== (\S+) .*FAILED$} $line -> name]} {
                set kind ""
            }
            continue
        }
        if {$line eq "==== $name FAILED"} {
            lappend result $name [expr {$kind eq "" ? "error" : $kind}]
            set name ""
        } elseif {[regexp {^---- (Result|Output|Error output) (was|should have been)} $line]} {
            if {$kind eq ""} {
                set kind assertion
            }
        } elseif {[regexp {^---- } $line]} {
            set kind error
        }
    }
    if {$name ne ""} {
        lappend result $name error
    }
    return $result
}
