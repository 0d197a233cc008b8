# SOURB test runner

set here [file dirname [file normalize [info script]]]
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*.test"}]

set passed 0
set failed 0
set broken {}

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
    incr passed $ok
    incr failed $bad
    if {$bad > 0} {lappend broken $name}
}

if {$passed + $failed == 0} {
    puts "no test files match $pattern"
    incr failed
}
if {[llength $broken]} {puts "failing files: [join $broken {, }]"}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
