# SOURB test runner

set here [file dirname [file normalize [info script]]]
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*.test"}]

set passed 0
set failed 0
set broken {}

# Read the own test cases that signoff/pending lists as misses
set misses {}
set pending [file join [file dirname $here] signoff pending]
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
foreach file [lsort [glob -nocomplain -directory $here $pattern]] {
    set name [file tail $file]
    puts "== $name"
    flush stdout
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total ok skipped bad]} {
        # a file that crashes or prints no summary counts as one failure
        puts "== $name: no tcltest summary, counted as failed"
        incr failed
        lappend broken $name
        continue
    }
    if {$skipped > 0} {
        puts "== $name: $skipped skipped, counted as failed"
        incr bad $skipped
    }
    # Count a listed miss apart, and fail a listed miss that passes
    foreach {- case} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        if {[dict exists $misses $case]} {
            dict set misses $case 1
            lappend missed $case
            incr bad -1
        }
    }
    foreach {- case} [regexp -all -inline -line {^\+\+\+\+ (\S+) PASSED$} $output] {
        if {[dict exists $misses $case]} {
            dict set misses $case 2
            puts "== $case passes but signoff/pending lists it as a miss, counted as failed"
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
            puts "== signoff/pending lists miss:$case, which no test file ran, counted as failed"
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
