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

test spice-environment {SOURB_NGSPICE is the same after the runs as before them} -body {
    expr {[info exists env(SOURB_NGSPICE)] ? $env(SOURB_NGSPICE) : "unset"}
} -result $before

removeDirectory run
cleanupTests
