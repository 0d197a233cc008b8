# Tile plan, netlist and kit loading

source [file join [file dirname [info script]] common.tcl]

set kit [sourb::kit::load sky130]
set sourb::build [makeDirectory build]

# Return the kit with one entry changed
proc changed {args} {
    set copy $::kit
    dict set copy {*}$args
    return $copy
}

proc role_counts {roles} {
    set counts {q1 0 q2 0 q3 0 dummy 0}
    dict for {row line} $roles {
        dict for {column role} $line {dict incr counts $role}
    }
    return $counts
}

test kit-nokit {an unknown kit fails with its name} -body {
    failure {sourb::kit::load nokit}
} -match glob -result {unknown kit 'nokit': no kits/nokit.tcl (known: *sky130*)}

test kit-garbled-name {a kit name with a path in it fails} -body {
    failure {sourb::kit::load ../kits/sky130}
} -result {kit name '../kits/sky130' is not a plain word}

test roles-sky130 {the SKY130 array has one Q1, eight Q2, one Q3 and 15 dummies} -body {
    role_counts [sourb::plan::roles $kit]
} -result {q1 1 q2 8 q3 1 dummy 15}

test roles-centre {Q1 sits in the centre and Q3 on the bottom edge} -body {
    set roles [sourb::plan::roles $kit]
    list [dict get $roles 2 2] [dict get $roles 0 2] [dict get $roles 1 1] [dict get $roles 4 4]
} -result {q1 q3 q2 dummy}

foreach ratio {1 0 -8 3 4 eight 8.0} {
    test roles-ratio-$ratio "an emitter ratio of $ratio is rejected" -body {
        failure {sourb::plan::roles [changed design emitter_ratio $ratio]}
    } -result "emitter ratio $ratio does not fill an odd square block around Q1"
}

test roles-ratio-24 {a 5 x 5 Q2 block leaves no edge for Q3 in a 5 x 5 array} -body {
    failure {sourb::plan::roles [changed design emitter_ratio 24]}
} -result {Q3 lies inside the Q2 block}

test roles-ratio-48 {a 7 x 7 Q2 block does not fit in a 5 x 5 array} -body {
    failure {sourb::plan::roles [changed design emitter_ratio 48]}
} -result {the Q2 block around Q1 does not fit in 5 x 5 units}

test roles-q3-inside {Q3 inside the Q2 block is rejected} -body {
    failure {sourb::plan::roles [changed array q3 {1 1}]}
} -result {Q3 lies inside the Q2 block}

# Fit the 3 x 3 Q2 block against each edge of the 5 x 5 array
foreach {label q1 q3 fits} {
    top-inside {1 2} {4 2} 1
    top-past {0 2} {4 2} 0
    bottom-inside {3 2} {0 2} 1
    bottom-past {4 2} {0 2} 0
    left-inside {2 1} {0 2} 1
    left-past {2 0} {0 2} 0
    right-inside {2 3} {0 2} 1
    right-past {2 4} {0 2} 0
} {
    test roles-fit-$label "Q1 at row and column {$q1} [expr {$fits ? "fits" : "does not fit"}] its Q2 block in the array" -body {
        set copy [changed array q1 $q1]
        dict set copy array q3 $q3
        if {[catch {sourb::plan::roles $copy} roles]} {
            return $roles
        }
        dict get $roles {*}$q1
    } -result [expr {$fits ? "q1" : "the Q2 block around Q1 does not fit in 5 x 5 units"}]
}

# Keep Q3 one unit clear of the Q2 block on each side
foreach {label q3 clear} {
    below-inside {1 2} 0
    below-past {0 2} 1
    above-inside {3 2} 0
    above-past {4 2} 1
    left-inside {2 1} 0
    left-past {2 0} 1
    right-inside {2 3} 0
    right-past {2 4} 1
} {
    test roles-q3-$label "Q3 at row and column {$q3} lies [expr {$clear ? "clear of" : "inside"}] the Q2 block" -body {
        if {[catch {sourb::plan::roles [changed array q3 $q3]} roles]} {
            return $roles
        }
        dict get $roles {*}$q3
    } -result [expr {$clear ? "q3" : "Q3 lies inside the Q2 block"}]
}

test plan-ring {the guard ring box encloses every unit} -body {
    set plan [sourb::plan::array $kit]
    lassign [dict get $plan guard_ring box] x0 y0 x1 y1
    set pitch [dict get $plan pitch]
    set outside 0
    foreach unit [dict get $plan units] {
        set x [dict get $unit x]
        set y [dict get $unit y]
        if {$x < $x0 || $y < $y0 || $x + $pitch > $x1 || $y + $pitch > $y1} {incr outside}
    }
    list [llength [dict get $plan units]] $outside
} -result {25 0}

test plan-ports {the array has the four ports of its schematic} -body {
    lsort [lmap port [dict get [sourb::plan::array $kit] ports] {lindex $port 0}]
} -result {e1 e2 e3 vss}

test plan-round-trip {a written plan reads back equal} -setup {
    set file [file join [makeDirectory plan] plan.tcl]
} -body {
    set plan [sourb::plan::array $kit]
    sourb::plan::write $plan $file test
    set back [sourb::plan::read $file]
    set same 1
    dict for {key value} $plan {
        if {[list {*}[dict get $back $key]] ne [list {*}$value]} {set same 0}
    }
    list $same [dict size $back] [dict size $plan]
} -cleanup {
    removeDirectory plan
} -result {1 11 11}

test netlist-devices {the schematic holds 25 devices with the emitter nets of the plan} -body {
    set counts {}
    foreach line [split [sourb::netlist::array $kit test] \n] {
        if {[string match x* $line]} {dict incr counts [lindex $line 3]}
    }
    lsort -stride 2 $counts
} -result {e1 1 e2 8 e3 1 vss 15}

test netlist-first-line {the schematic says in its first line that it is generated} -body {
    lindex [split [sourb::netlist::array $kit test] \n] 0
} -result {* Generated by test; do not edit}

test netlist-write-build {the netlist step writes the cells and the bench into build/sky130 only} -setup {
    file mkdir [file join $sourb::build sky130]
    file copy -force [file join $sourb::root build sky130 size.tcl] [file join $sourb::build sky130 size.tcl]
} -body {
    set files [sourb::netlist::write $kit test]
    lmap file $files {string range $file [string length $sourb::build] end}
} -result {/sky130/cells/pnp_array.spice /sky130/cells/bandgap.spice /sky130/benches/tempco.sp}

test layout-no-magic {the layout step fails when Magic is missing} -setup {
    set saved $env(PATH)
    set env(PATH) [makeDirectory empty]
    sourb::layout::plan $kit test
} -body {
    failure {sourb::layout::tile $kit}
} -cleanup {
    set env(PATH) $saved
    removeDirectory empty
} -result {magic is not on PATH}

test layout-no-plan {the layout step fails without a plan} -setup {
    file delete [file join $sourb::build sky130 plan.tcl]
} -body {
    failure {sourb::layout::tile $kit}
} -match glob -result {plan * is missing}

removeDirectory build
cleanupTests
