# SOURB test runner

package require cmdline

set here [file dirname [file normalize [info script]]]
set usage "tclsh tests/all.tcl ?-directory DIR? ?-pending FILE? ?PATTERN?"
set options {
    {directory.arg "" "folder of the test files"}
    {pending.arg "" "pending list whose miss: rows excuse a failing assertion"}
}
if {[catch {array set option [cmdline::getoptions argv $options $usage]} message]} {
    puts $message
    puts "0 passed, 1 failed"
    exit 1
}
set directory [expr {$option(directory) ne "" ? [file normalize $option(directory)] : $here}]
set pending [expr {$option(pending) ne "" ? $option(pending) : [file join [file dirname $here] signoff pending]}]
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*.test"}]

source [file join $here failures.tcl]

set passed 0
set failed 0
set broken {}

# Read the own test cases that the pending list names as misses
set misses {}
if {[file exists $pending]} {
    set handle [open $pending]
    foreach line [split [read $handle] \n] {
        if {[regexp {^miss:(\S+)\s} $line -> name] && $name ne "*"} {
            dict set misses $name 0
        }
    }
    close $handle
}
set missed {}

# Run every test file in its own tclsh
foreach file [lsort [glob -nocomplain -directory $directory $pattern]] {
    set name [file tail $file]
    puts "== $name"
    flush stdout
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    set failures [failures $output]
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total ok skipped bad]} {
        # A file that crashes or prints no summary counts as one failure, and a listed miss in
        # it is no excuse
        puts "== $name: no tcltest summary, counted as failed"
        incr failed
        lappend broken $name
        dict for {case kind} $failures {
            if {[dict exists $misses $case]} {
                dict set misses $case 3
                puts "== $case is listed as a miss but its file crashed, counted as failed"
            }
        }
        continue
    }
    if {$skipped > 0} {
        puts "== $name: $skipped skipped, counted as failed"
        incr bad $skipped
    }

    # Count a listed miss apart only when it failed on its own assertion
    dict for {case kind} $failures {
        if {![dict exists $misses $case]} {
            continue
        }
        if {$kind eq "assertion"} {
            dict set misses $case 1
            lappend missed $case
            incr bad -1
        } else {
            dict set misses $case 3
            puts "== $case is listed as a miss but raised an error, counted as failed"
        }
    }
    foreach {- case} [regexp -all -inline -line {^\+\+\+\+ (\S+) PASSED$} $output] {
        if {[dict exists $misses $case]} {
            dict set misses $case 2
            puts "== $case passes but the pending list names it as a miss, counted as failed"
            incr bad
        }
    }
    incr passed $ok
    incr failed $bad
    if {$bad > 0} {lappend broken $name}
}

if {$pattern eq "*.test"} {
    dict for {case state} $misses {
        if {$state == 0} {
            puts "== the pending list names miss:$case, which no test file ran, counted as failed"
            incr failed
        }
    }
}
if {[llength $missed]} {puts "listed misses, failing and not counted: [join $missed {, }]"}
if {$passed + $failed == 0} {
    puts "no test files match $pattern"
    incr failed
}
if {[llength $broken]} {puts "failing files: [join $broken {, }]"}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
