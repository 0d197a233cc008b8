# ngspice runner

source [file join [file dirname [info script]] common.tcl]

set deck "* SOURB spice test\nv1 in 0 dc 1\n.end\n"
set run [makeDirectory run]

# Divide 1 V by 1k over 3k
set divider [join {
    "* SOURB divider"
    "v1 in 0 dc 1"
    "r1 in mid 1k"
    "r2 mid 0 3k"
    ".control"
    "op"
    "let divider = v(mid)"
    "print divider"
    "quit"
    ".endc"
    ".end"
} \n]\n

# Run a deck with another ngspice program, or with ngspice when the program is empty,
# and restore SOURB_NGSPICE afterwards
proc run_with {program patterns {deck ""} {init {}}} {
    if {$deck eq ""} {
        set deck $::deck
    }
    set saved [expr {[info exists ::env(SOURB_NGSPICE)] ? [list $::env(SOURB_NGSPICE)] : {}}]
    try {
        if {$program eq ""} {
            unset -nocomplain ::env(SOURB_NGSPICE)
        } else {
            set ::env(SOURB_NGSPICE) $program
        }
        sourb::spice::run $::run $deck $patterns $init
    } finally {
        if {[llength $saved]} {
            set ::env(SOURB_NGSPICE) [lindex $saved 0]
        } else {
            unset -nocomplain ::env(SOURB_NGSPICE)
        }
    }
}

# Return a fake ngspice script of tests/cases/spice
proc fake {name} {
    file join $::cases spice $name.sh
}

proc read_text {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    return $text
}

set before [expr {[info exists env(SOURB_NGSPICE)] ? $env(SOURB_NGSPICE) : "unset"}]

test spice-missing {a program that does not exist fails} -body {
    failure {run_with sourb_no_such_ngspice vout}
} -result {ngspice is missing: 'sourb_no_such_ngspice' is not an executable on PATH}

test spice-exit-status {a non-zero exit status fails with the status} -body {
    failure {run_with [fake exit_status] vout}
} -match glob -result {ngspice exited with status 3 on */run/deck.sp (see */run/output.txt)}

foreach {name text} {nan nan inf inf garbled 1.2.3} {
    test spice-$name "a printed $name fails" -body {
        failure {run_with [fake $name] {vout iout}}
    } -match glob -result "ngspice printed vout = '$text' in */run/output.txt, which is not a finite number"
}

test spice-no-value {a name that is never printed fails} -body {
    failure {run_with [fake missing] {vout iout}}
} -match glob -result {ngspice printed no value for 'vout' in */run/output.txt}

test spice-no-pattern-value {a pattern that matches no printed name fails} -body {
    failure {run_with [fake good] {vout value_*}}
} -match glob -result {ngspice printed no value for 'value_*' in *}

test spice-twice {a name printed twice fails} -body {
    failure {run_with [fake twice] {vout iout}}
} -match glob -result {ngspice printed vout twice in */run/output.txt}

test spice-error-line {an Error line fails although ngspice exits with 0} -body {
    failure {run_with [fake error_line] {iout}}
} -match glob -result {ngspice reported an error in */run/output.txt: Error: no such vector vout}

test spice-error-lower {an error line in lower case fails} -body {
    failure {run_with [fake error_lower] {vout iout}}
} -match glob -result {ngspice reported an error in *: error: circuit not parsed.}

test spice-aborted {an aborted simulation fails} -body {
    failure {run_with [fake aborted] {vout iout}}
} -match glob -result {ngspice reported an error in *: simulation(s) aborted}

test spice-good {a good printout gives the wanted values only} -body {
    run_with [fake good] {vout iout celsius_*}
} -result {vout 7.500000e-01 iout -2.500000e-04 celsius_0 -4.000000e+01 celsius_1 -3.500000e+01}

test spice-parse {a printout parses without a run} -body {
    sourb::spice::parse [read_text [file join $cases spice good.out]] {other} good.out
} -result {other 1.000000e+00}

test spice-parse-empty {an empty printout fails} -body {
    failure {sourb::spice::parse "" {vout} empty}
} -result {ngspice printed no value for 'vout' in empty}

foreach {label text expected} {
    exponent 7.5e-01 1 upper-exponent -2.5E+3 1 leading-point .5 1 trailing-point 5. 1
    nan nan 0 nan-upper NaN 0 inf inf 0 minus-inf -inf 0 overflow 1e400 0
    garbled 1.2.3 0 empty {} 0 pair {1 2} 0 hex 0x10 0
} {
    test spice-finite-$label "'$text' gives $expected" -body {
        sourb::finite $text
    } -result $expected
}

test spice-divider {ngspice gives 1 V x 3k / (1k + 3k) = 0.75 V across the 3k resistor within 1e-9 V} -body {
    puts "spice: running ngspice on a divider"
    set home $env(HOME)
    set values [run_with "" divider $divider {{set numdgt=10}}]
    list [dict keys $values] [expr {abs([dict get $values divider] - 0.75) <= 1e-9}] \
        [expr {[read_text [file join $run deck.sp]] eq $divider}] [read_text [file join $run .spiceinit]] \
        [regexp -line {^divider = 7\.5000000000e-01$} [read_text [file join $run output.txt]]] \
        [expr {$env(HOME) eq $home}]
} -result [list divider 1 1 "set numdgt=10\nset num_threads=1\n" 1 1]

test spice-real-error {a real ngspice Error line fails although ngspice exits with 0} -body {
    puts "spice: running ngspice on a deck with an invalid vector"
    set broken [string map {"let divider" "let broken = v(nosuch)\nlet divider"} $divider]
    failure {run_with "" divider $broken}
} -match glob -result {ngspice reported an error in */run/output.txt: Error: RHS "v(nosuch)" invalid}

test spice-spiceinit {the .spiceinit of a run without init lines holds set num_threads=1} -body {
    run_with [fake good] vout
    read_text [file join $run .spiceinit]
} -result "set num_threads=1\n"

# Run job lists through GNU parallel with the fake ngspice that obeys its deck
set batch [makeDirectory batch]

# Prepare one run folder per deck text and run them as one job list
proc batch_with {decks {program ""}} {
    if {$program eq ""} {
        set program [fake by_deck]
    }
    set folders {}
    set index 0
    foreach deck $decks {
        set folder run$index
        sourb::spice::prepare [file join $::batch $folder] "* SOURB batch test\n$deck\n" {}
        lappend folders $folder
        incr index
    }
    set saved [expr {[info exists ::env(SOURB_NGSPICE)] ? [list $::env(SOURB_NGSPICE)] : {}}]
    set ::env(SOURB_NGSPICE) $program
    try {
        sourb::spice::batch $::batch $folders test
    } finally {
        if {[llength $saved]} {
            set ::env(SOURB_NGSPICE) [lindex $saved 0]
        } else {
            unset -nocomplain ::env(SOURB_NGSPICE)
        }
    }
    return $folders
}

test spice-batch {three jobs run through parallel and each prints its own value} -body {
    puts "spice: running a job list of three fake decks"
    set folders [batch_with {{* say value = 1} {* say value = 2} {* say value = 3}}]
    lmap folder $folders {dict get [sourb::spice::figures [file join $batch $folder] value] value}
} -result {1 2 3}

test spice-batch-list {the job list holds one line per run folder, in order} -body {
    batch_with {{* say value = 1} {* say value = 2}}
    lmap line [split [string trim [read_text [file join $batch test.jobs]]] \n] {lindex $line 1}
} -result {run0 run1}

test spice-batch-sshlogin {the options of SOURB_PARALLEL reach parallel: a job list run through the ssh login ':' (this host) in the same folder} -body {
    set env(SOURB_PARALLEL) "--sshlogin : --workdir ."
    try {
        set folders [batch_with {{* say value = 4} {* say value = 5}}]
    } finally {
        unset env(SOURB_PARALLEL)
    }
    list [lmap folder $folders {dict get [sourb::spice::figures [file join $batch $folder] value] value}] \
        [lsort -unique [lmap line [lrange [split [string trim [read_text [file join $batch test.joblog]]] \n] 1 end] {lindex [split $line \t] 1}]]
} -result {{4 5} :}

test spice-batch-bad-option {an option that parallel refuses fails the list} -body {
    set env(SOURB_PARALLEL) "--no-such-option"
    try {
        failure {batch_with {{* say value = 4}}}
    } finally {
        unset env(SOURB_PARALLEL)
    }
} -match glob -result {GNU parallel wrote no job log for */test.jobs: *}

test spice-batch-failure {a failing job fails the list and names its deck and status} -body {
    failure {batch_with {{* say value = 1} {* exit 3} {* say value = 3}}}
} -match glob -result {1 of 3 ngspice jobs in */test.jobs failed: */batch/run1/deck.sp (exit 3, signal 0)}

test spice-batch-two-failures {two failing jobs are both named} -body {
    failure {batch_with {{* exit 2} {* say value = 2} {* exit 4}}}
} -match glob -result {2 of 3 ngspice jobs in * failed: */run0/deck.sp (exit 2, signal 0); */run2/deck.sp (exit 4, signal 0)}

test spice-batch-empty {an empty job list fails} -body {
    failure {sourb::spice::batch $batch {} test}
} -result {the job list test is empty}

test spice-batch-no-deck {a run folder without a deck fails before parallel starts} -body {
    file mkdir [file join $batch bare]
    failure {sourb::spice::batch $batch {bare} test}
} -match glob -result {run folder bare of test holds no deck.sp}

test spice-batch-absolute {a run folder given as an absolute path fails} -body {
    failure {sourb::spice::batch $batch [list [file join $batch run0]] test}
} -match glob -result {run folder '/*' is not a plain relative path}

test spice-batch-no-parallel {a missing GNU parallel fails by name} -setup {
    set saved $env(PATH)
    set env(PATH) [makeDirectory empty]
    array unset ::auto_execs
} -body {
    failure {batch_with {{* say value = 1}}}
} -cleanup {
    set env(PATH) $saved
    array unset ::auto_execs
    removeDirectory empty
} -result {GNU parallel is missing: 'parallel' is not on PATH (Debian package parallel)}

test spice-batch-real {two real ngspice decks run as one job list give 0.75 V} -body {
    puts "spice: running ngspice twice through parallel"
    foreach folder {real0 real1} {
        sourb::spice::prepare [file join $batch $folder] $divider {}
    }
    set saved [array get env SOURB_NGSPICE]
    unset -nocomplain env(SOURB_NGSPICE)
    try {
        sourb::spice::batch $batch {real0 real1} real
    } finally {
        array set env $saved
    }
    lmap folder {real0 real1} {
        expr {abs([dict get [sourb::spice::figures [file join $batch $folder] divider] divider] - 0.75) <= 1e-6}
    }
} -result {1 1}

test spice-environment {SOURB_NGSPICE is the same after the runs as before them} -body {
    expr {[info exists env(SOURB_NGSPICE)] ? $env(SOURB_NGSPICE) : "unset"}
} -result $before

removeDirectory batch
removeDirectory run
cleanupTests
