# Common-centroid check

source [file join [file dirname [info script]] common.tcl]

proc centroid {name} {
    set file [file join $::cases centroid $name.plan]
    sourb::centroid::check [sourb::plan::read $file] $name
}

test centroid-square {a 3 x 3 block with Q1 in the centre passes} -body {
    centroid square
} -match glob -result {centroid: Q1 (1 units) at 1.0000 1.0000 um, Q2 (8 units) at 1.0000 1.0000 um*}

test centroid-sky130 {the SKY130 array plan passes} -body {
    set kit [sourb::kit::load sky130]
    sourb::centroid::check [sourb::plan::array $kit] sky130
} -match glob -result {centroid: Q1 (1 units) at 14.4000 14.4000 um, Q2 (8 units) at 14.4000 14.4000 um*}

foreach {name moved} {
    q2_right {Q2 right of Q1}
    q2_left {Q2 left of Q1}
    q2_up {Q2 above Q1}
    q2_down {Q2 below Q1}
    q1_right {Q1 right of Q2}
    q1_left {Q1 left of Q2}
} {
    test centroid-$name "$moved by two grid steps fails" -body {
        failure {centroid $name}
    } -match glob -result {*not common-centroid*}
}

test centroid-seven-eighths {centroids 7/8 of a grid step apart pass} -body {
    centroid seven_eighths
} -match glob -result {*apart by 0.0044 0.0000 um}

test centroid-one-step {centroids one grid step apart fail} -body {
    failure {centroid one_step}
} -match glob -result {*not common-centroid*apart by 0.0050 0.0000 um*}

test centroid-one-step-down {centroids one grid step apart in y fail} -body {
    failure {centroid one_step_down}
} -match glob -result {*not common-centroid*apart by 0.0000 -0.0050 um*}

# Hold the centroids under one grid step on each side of each axis
foreach {name apart} {
    seven_eighths_left {-0.0044 0.0000}
    seven_eighths_up {0.0000 0.0044}
    seven_eighths_down {0.0000 -0.0044}
} {
    test centroid-[string map {_ -} $name] "centroids [join $apart { }] um apart, 7/8 of a grid step, pass" -body {
        centroid $name
    } -match glob -result "*apart by [join $apart { }] um"
}

foreach {name apart} {
    one_step_left {-0.0050 0.0000}
    one_step_up {0.0000 0.0050}
} {
    test centroid-[string map {_ -} $name] "centroids [join $apart { }] um apart, one grid step, fail" -body {
        failure {centroid $name}
    } -match glob -result "*not common-centroid*apart by [join $apart { }] um*"
}

# Return the check of the square plan with Q1 moved on an axis
proc shifted {axis value} {
    set plan [sourb::plan::read [file join $::cases centroid square.plan]]
    set units [dict get $plan units]
    set index [lsearch -index 3 $units q1]
    lset units $index [dict replace [lindex $units $index] $axis $value]
    dict set plan units $units
    sourb::centroid::check $plan shifted
}

# Hold each unit within 1e-6 of a step of the grid, both ways
foreach {label value off result} {
    inside-high 1.0000000045 0.9e-6 pass
    past-high 1.0000000055 1.1e-6 fail
    inside-low 0.9999999955 0.9e-6 pass
    past-low 0.9999999945 1.1e-6 fail
} {
    test centroid-grid-$label "Q1 at x = $value um, $off of a 0.005 um step off the grid, [expr {$result eq "pass" ? "passes" : "fails"}]" -body {
        failure {shifted x $value}
    } -result [expr {$result eq "pass" ? "no error" : "shifted: q1 has x = $value, off the 0.005 um grid"}]
}

test centroid-off-grid {a unit off the layout grid fails} -body {
    failure {centroid off_grid}
} -match glob -result {*q2_1 has x = 0.0025, off the 0.005 um grid}

test centroid-no-q1 {a plan without Q1 fails} -body {
    failure {centroid no_q1}
} -match glob -result {*0 Q1 and 8 Q2 units*}

test centroid-zero-grid {a zero grid fails} -body {
    failure {centroid zero_grid}
} -match glob -result {*grid '0' is not a positive length}

test centroid-bad-number {a garbled coordinate fails} -body {
    failure {centroid bad_number}
} -match glob -result {*a unit with x = '1.0.0'}

test centroid-garbled {a plan that is no dictionary fails} -body {
    failure {centroid garbled}
} -match glob -result {*is not a Tcl dictionary}

test centroid-missing {a missing plan fails} -body {
    failure {centroid absent}
} -match glob -result {plan * is missing}

test centroid-command {bin/sourb centroid exits non-zero on a failing plan} -body {
    list [catch {exec tclsh [file join $root bin sourb] centroid [file join $cases centroid q2_right.plan]} message] \
        [string match "*not common-centroid*" $message]
} -result {1 1}

cleanupTests
