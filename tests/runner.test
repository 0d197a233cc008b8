# Test runner

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] failures.tcl]

# Run the runner on one fixture folder of tests/cases/runner with the fixture pending list,
# and return its exit status and closing line
proc runner {folder} {
    set script [file join $::root tests all.tcl]
    set pending [file join $::cases runner pending]
    puts "runner: running tests/all.tcl on tests/cases/runner/$folder"
    set status [catch {exec [info nameofexecutable] $script -directory [file join $::cases runner $folder] \
        -pending $pending 2>@1} output]
    set lines [split [string trim $output] \n]
    foreach line [lsearch -all -inline -regexp $lines {^(== |listed misses)}] {
        puts "runner:   $line"
    }
    list $status [closing $output]
}

# Return the runner's closing count line
proc closing {output} {
    lindex [regexp -all -inline -line {^\d+ passed, \d+ failed$} $output] end
}

test runner-miss-assertion "a listed miss that fails its own assertion is excused" -body {
    runner assertion
} -result {0 {1 passed, 0 failed}}

test runner-miss-error "the same listed miss raising an error counts as failed" -body {
    runner error
} -result {1 {1 passed, 1 failed}}

test runner-unlisted "an unlisted case that fails counts as failed beside an excused listed miss" -body {
    runner unlisted
} -result {1 {0 passed, 1 failed}}

test runner-miss-passes "a listed miss that passes counts as failed" -body {
    runner passing
} -result {1 {2 passed, 1 failed}}

test runner-miss-crash "a listed miss that fails its assertion in a file that then crashes counts as failed" -body {
    runner crash
} -result {1 {0 passed, 1 failed}}

test runner-garbled-option "an unknown option fails with a count" -body {
    set status [catch {exec [info nameofexecutable] [file join $root tests all.tcl] -folder x 2>@1} output]
    list $status [closing $output]
} -result {1 {0 passed, 1 failed}}

# Classify the failure blocks of a printout
test runner-failures-kinds "a result block is an assertion, an error block and an unclosed block are errors" -body {
    failures [join {
        "==== one first case FAILED" "==== Contents of test case:" "  expr 1" "---- Result was:" "1"
        "---- Result should have been (exact matching):" "2" "==== one FAILED" ""
        "==== two second case FAILED" "---- Test generated error; Return code was: 1" "==== two FAILED" ""
        "==== three third case FAILED" "---- Result was:"
    } \n]
} -result {one assertion two error three error}

cleanupTests
