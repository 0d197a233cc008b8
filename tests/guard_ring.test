# Guard ring rule

source [file join [file dirname [info script]] common.tcl]

set runset [file join $root rules sky130_guard_ring.drc]
set kit [sourb::kit::load sky130]
set magicrc [sourb::kit::path [dict get $kit magicrc]]

# Magic prelude and closing lines around each case script
set prelude {
    source [file join $root layout sky130 paint.tcl]
    source [file join $root layout sky130 pnp_unit.tcl]
    source [file join $root layout sky130 guard_ring.tcl]
    drc off
    load pnp_unit -silent
    pnp_unit::draw $unit
    save pnp_unit
    load $name -silent
}
set closing {
    save $name
    gds write $name.gds
    puts "case: wrote $name"
    quit -noprompt
}

# Draw a case layout with Magic in an empty folder and return its GDS
proc draw {name} {
    set out [file join $::scratch $name]
    file delete -force $out
    file mkdir $out
    set script [file join $out draw.tcl]
    set handle [open $script w]
    puts $handle [list set root $::root]
    puts $handle [list set name $name]
    puts $handle [list set unit [dict get $::kit cells pnp_unit]]
    puts $handle $::prelude
    puts $handle [list source [file join $::cases guard_ring $name.tcl]]
    puts $handle $::closing
    close $handle

    # Run Magic from the case folder, so that it finds no stale cell
    set log [file join $out draw.log]
    set here [pwd]
    cd $out
    set status [catch {
        exec timeout 120 magic -dnull -noconsole -rcfile $::magicrc $script </dev/null >$log 2>@1
    } message]
    cd $here

    # Magic exits 0 after a Tcl error, so the closing line decides
    set handle [open $log]
    set text [read $handle]
    close $handle
    set gds [file join $out $name.gds]
    if {$status || ![regexp -line "^case: wrote $name\$" $text] || ![file exists $gds]} {
        error "magic failed on case $name, see $log"
    }
    return $gds
}

# Run the rule on a layout
proc judge {gds} {
    set report [file join $::scratch [file rootname [file tail $gds]].lyrdb]
    verdict $report -rd input=$gds -rd report=$report
}

# Run the rule with the given variables and return pass or fail with its
# summary and messages
proc verdict {report args} {
    file delete $report
    set status [catch {exec timeout 300 klayout -b -r $::runset {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] kind - code
        if {$kind ne "CHILDSTATUS"} {
            error "klayout did not run: $output"
        }
    }
    set lines [regexp -all -inline -line {^guard ring: .*$} $output]

    # Collect the messages of the report
    set messages {}
    if {[file exists $report]} {
        set handle [open $report]
        set text [read $handle]
        close $handle
        set messages [regexp -all -inline {<value>text: '[^<]*'</value>} $text]
        regsub -all {<value>text: '([^<]*)'</value>} $messages {\1} messages
    }

    # Decide, treating anything else as an error
    if {$code == 0 && [llength $lines] == 1 && [file exists $report] && ![llength $messages]} {
        return "pass: [lindex $lines 0]"
    }
    if {$code == 1 && [llength $lines]} {
        return "fail: [join [concat $lines $messages] {; }]"
    }
    error "undecided, exit status $code:\n$output"
}

# Check a case layout
proc case {name} {
    judge [draw $name]
}

# Build the real array when it is missing
proc array_gds {} {
    set gds [file join $::root build sky130 mag pnp_array.gds]
    if {![file exists $gds]} {
        puts "building the SKY130 array"
        exec make -C $::root plan layout >@stdout 2>@1
    }
    return $gds
}

test guard-ring-at-limit {a ring 2.000 um from the unit passes} -body {
    case ring_at_limit
} -result {pass: guard ring: 1 group, 0 without a closed ring within 2.0 um}

test guard-ring-past-limit {a ring 2.005 um from the unit fails} -body {
    case ring_past_limit
} -result {fail: guard ring: 1 group, 1 without a closed ring within 2.0 um; ring 2.005 um from 1 device at (0,0;7.2,7.2), more than 2.0 um}

test guard-ring-past-limit-top {a ring 2.005 um above the unit fails} -body {
    case ring_past_limit_top
} -result {fail: guard ring: 1 group, 1 without a closed ring within 2.0 um; ring 2.005 um from 1 device at (0,0;7.2,7.2), more than 2.0 um}

test guard-ring-tap-gap {a gap of one grid step in the tap fails} -body {
    case tap_gap
} -result {fail: guard ring: 1 group, 1 without a closed ring within 2.0 um; no closed ring of p-tap, li1 and met1 around 1 device at (0,0;7.2,7.2)}

test guard-ring-metal1-gap {a gap of one grid step in metal1 fails} -body {
    case metal1_gap
} -result {fail: guard ring: 1 group, 1 without a closed ring within 2.0 um; no closed ring of p-tap, li1 and met1 around 1 device at (0,0;7.2,7.2)}

test guard-ring-none {a unit without a ring fails} -body {
    case no_ring
} -result {fail: guard ring: 1 group, 1 without a closed ring within 2.0 um; no closed ring of p-tap, li1 and met1 around 1 device at (0,0;7.2,7.2)}

test guard-ring-ringed-left {two groups with only the left one ringed fail} -body {
    case ringed_left
} -result {fail: guard ring: 2 groups, 1 without a closed ring within 2.0 um; no closed ring of p-tap, li1 and met1 around 1 device at (20,0;27.2,7.2)}

test guard-ring-ringed-right {two groups with only the right one ringed fail} -body {
    case ringed_right
} -result {fail: guard ring: 2 groups, 1 without a closed ring within 2.0 um; no closed ring of p-tap, li1 and met1 around 1 device at (0,0;7.2,7.2)}

test guard-ring-split {one group 3.995 um apart in two rings fails} -body {
    case split_rings
} -result {fail: guard ring: 1 group, 1 without a closed ring within 2.0 um; no closed ring of p-tap, li1 and met1 around 2 devices at (0,0;18.395,7.2)}

test guard-ring-separate {two groups 4.0 um apart in their own rings pass} -body {
    case separate_rings
} -result {pass: guard ring: 2 groups, 0 without a closed ring within 2.0 um}

test guard-ring-no-device {a layout without a PNP unit fails} -body {
    case no_device
} -result {fail: guard ring: error: top cell no_device contains no device, so there is nothing to check}

test guard-ring-missing-file {a missing input file fails} -body {
    judge [file join $scratch missing.gds]
} -match glob -result {fail: guard ring: error: input */build/test/guard_ring/missing.gds does not exist}

test guard-ring-garbled {a text file named .gds fails} -setup {
    set gds [file join $scratch garbled.gds]
    set handle [open $gds w]
    puts $handle "this is no layout"
    close $handle
} -body {
    judge $gds
} -match glob -result {fail: guard ring: error: cannot read */garbled.gds: *unknown format*}

test guard-ring-no-input {a run without an input file fails} -body {
    set report [file join $scratch no_input.lyrdb]
    verdict $report -rd report=$report
} -result {fail: guard ring: error: no input given, run with -rd input=FILE.gds}

test guard-ring-no-report {a run without a report file fails} -body {
    verdict {} -rd input=[array_gds]
} -result {fail: guard ring: error: no report given, run with -rd report=FILE.lyrdb}

test guard-ring-array {the SKY130 array passes} -body {
    judge [array_gds]
} -result {pass: guard ring: 1 group, 0 without a closed ring within 2.0 um}

tcltest::cleanupTests
