# Tempco bench

source [file join [file dirname [info script]] common.tcl]

# The bench keeps every Vref as a string of six significant digits, so a figure is good to
# about 1 uV of Vref, 0.01 ppm/K of box TC and 30 uV of intercept
set tolerance {trim_code 0 vref_v 1e-6 vref_error_pct 2e-4 tc_ppm 0.02 intercept_v 5e-5}

# Return the tempco bench of the SKY130 kit and the built sizing, written once
proc bench {} {
    if {![info exists ::bench]} {
        set kit [sourb::kit::load sky130]
        set ::bench [sourb::netlist::tempco $kit [sourb::netlist::sizing $kit] tests/tempco.test]
    }
    return $::bench
}

set runs [makeDirectory runs]

proc folder {fixture} {
    file join $::runs [file rootname $fixture]
}

# Run the bench on a fixture cell of tests/cases/tempco with no kit models, with another
# ngspice program if one is given, and return the printed figures
proc tempco_run {fixture {program ""}} {
    set cell [sourb::text [file join $::cases tempco $fixture] "fixture cell"]
    set deck [sourb::bench::compose [bench] {{.temp 27} {.param vdd=1.8}} [list $cell]]
    set saved [array get ::env SOURB_NGSPICE]
    if {$program ne ""} {
        set ::env(SOURB_NGSPICE) $program
    }
    try {
        return [sourb::spice::run [folder $fixture] $deck [sourb::netlist::tempco_figures]]
    } finally {
        unset -nocomplain ::env(SOURB_NGSPICE)
        array set ::env $saved
    }
}

# Run a fixture, print its figures beside the hand figures, and return every figure that is
# off by more than its tolerance
proc misses {fixture hand} {
    puts "tempco: running the bench on $fixture"
    set values [tempco_run $fixture]
    set list {}
    dict for {name figure} $hand {
        set printed [dict get $values $name]
        puts [format "tempco:   %-15s %-12s hand %.7g" $name $printed $figure]
        if {abs($printed - $figure) > [dict get $::tolerance $name]} {
            lappend list "$name $printed, hand [format %.7g $figure]"
        }
    }
    return $list
}

# Return the hand figures of a fixture that is flat in temperature
proc flat {code vref} {
    dict create trim_code $code vref_v $vref vref_error_pct [expr {abs($vref - 0.600) / 0.600 * 100}] \
        tc_ppm 0.0 intercept_v $vref
}

# Box TC with the maximum first: Vref = 0.6 V - 0.1 uV/K^2 (T + 10 C)^2, top at -10 C and
# bottom at 125 C, tangent slope over 22 and 32 C
test tempco-box-falling "a Vref falling from its top at -10 C to 125 C gives a box TC of 1.8225 mV / (0.600 V x 165 K) = 18.409 ppm/K" -body {
    set vref [expr {0.6 - 1e-7 * 37**2}]
    set slope [expr {-1e-7 * (42**2 - 32**2) / 10.0}]
    misses falling.sp [dict create trim_code 9 vref_v $vref vref_error_pct [expr {(0.6 - $vref) / 0.6 * 100}] \
        tc_ppm [expr {1e-7 * 135**2 / (0.600 * 165) * 1e6}] intercept_v [expr {$vref - 300.15 * $slope}]]
} -result {}

# Box TC with the minimum first: Vref = 0.6 V + 0.1 uV/K^2 (T - 20 C)^2, bottom at 20 C and
# top at 125 C
test tempco-box-rising "a Vref rising from its bottom at 20 C to 125 C gives a box TC of 1.1025 mV / (0.600 V x 165 K) = 11.136 ppm/K" -body {
    set vref [expr {0.6 + 1e-7 * 7**2}]
    set slope [expr {1e-7 * (12**2 - 2**2) / 10.0}]
    misses rising.sp [dict create trim_code 22 vref_v $vref vref_error_pct [expr {($vref - 0.6) / 0.6 * 100}] \
        tc_ppm [expr {1e-7 * 105**2 / (0.600 * 165) * 1e6}] intercept_v [expr {$vref - 300.15 * $slope}]]
} -result {}

# Intercept of a line whose slope moves 10 uV/K a code, so a sweep at any other code than
# the chosen one would move the intercept by 3 mV a code
test tempco-intercept-ctat "a line of -2 mV/K from 1.2 V at 0 K gives the intercept 1.2 V at code 20 and 2 mV x 165 K / (0.600 V x 165 K) = 3333.3 ppm/K" -body {
    set vref [expr {1.2 - 2e-3 * 300.15}]
    misses ctat.sp [dict create trim_code 20 vref_v $vref vref_error_pct [expr {(0.6 - $vref) / 0.6 * 100}] \
        tc_ppm [expr {2e-3 / 0.600 * 1e6}] intercept_v 1.2]
} -result {}

test tempco-intercept-ptat "a line of 2 mV/K from 0 V at 0 K gives the intercept 0 V at code 5 and 3333.3 ppm/K" -body {
    set vref [expr {2e-3 * 300.15}]
    misses ptat.sp [dict create trim_code 5 vref_v $vref vref_error_pct [expr {($vref - 0.6) / 0.6 * 100}] \
        tc_ppm [expr {2e-3 / 0.600 * 1e6}] intercept_v 0.0]
} -result {}

# Code search at both ends
test tempco-code-first "a Vref falling 1 mV a code from 0.5997 V keeps code 0 at 0.050 % error" -body {
    misses first.sp [flat 0 0.5997]
} -result {}

test tempco-code-last "a Vref rising 1 mV a code to 0.6004 V keeps code 31 at 0.067 % error" -body {
    misses last.sp [flat 31 0.6004]
} -result {}

# Code search on a tie, both misses equal in double precision, one printed in full in six
# digits and one rounded up by them
test tempco-code-tie-exact "codes 12 at 0.6 V - 1/256 V and 13 at 0.6 V + 1/256 V tie and the first, 12, is kept" -body {
    misses tie_exact.sp [flat 12 [expr {0.6 - 1.0 / 256}]]
} -result {}

test tempco-code-tie-narrow "codes 12 at 0.5998 V and 13 at 0.6002 V tie at 0.2 mV and the first, 12, is kept" -body {
    misses tie_narrow.sp [flat 12 0.5998]
} -result {}

# Sweep with no operating point from 105 to 125 C, 29 of the 34 points left
test tempco-short-sweep "a sweep whose operating point fails above 102.5 C fails the run, holds 29 of 34 points and prints no tc_ppm, but the trim figures" -body {
    puts "tempco: running the bench on stop.sp"
    set message [failure {tempco_run stop.sp}]
    set text [sourb::text [file join [folder stop.sp] output.txt] "ngspice output file"]
    puts "tempco:   run: $message"
    foreach line [regexp -all -inline -line {^(?:tc_ppm = |tempco: ).*$} $text] {
        puts "tempco:   printed: $line"
    }
    list [string match "ngspice *" $message] [regexp -all -line {^tc_ppm = } $text] \
        [regexp -line {^tempco: the temperature sweep holds 29 of 34 points$} $text] [regexp -all -line {^vref_error_pct = } $text]
} -result {1 0 1 1}

# Reach of the trim: both ends on one side, just inside and just past 1% of the nominal output
proc skipped {fixture} {
    puts "tempco: running the bench on $fixture"
    set cell [sourb::text [file join $::cases tempco $fixture] "fixture cell"]
    set deck [sourb::bench::compose [bench] {{.temp 27} {.param vdd=1.8}} [list $cell]]
    set values [sourb::spice::run [folder $fixture] $deck {trim_code vref_v vref_error_pct}]
    set text [sourb::text [file join [folder $fixture] output.txt] "ngspice output file"]
    puts "tempco:   printed: $values"
    list [dict get $values trim_code] [format %.4f [dict get $values vref_error_pct]] \
        [regexp -all -line {^tc_ppm = } $text] [regexp -all -line {^tempco: -?[0-9]+ C } $text] \
        [regexp -line {^tempco: both ends of the trim miss 0.600 V by more than 1.0% on one side} $text]
}

test tempco-reach-high-past "both ends 1.0117% and more above 0.600 V keep code 0, try no other code and skip the sweep" -body {
    skipped reach_high_past.sp
} -result {0 1.0117 0 0 1}

test tempco-reach-low-past "both ends 1.0117% and more below 0.600 V keep code 31, try no other code and skip the sweep" -body {
    skipped reach_low_past.sp
} -result {31 1.0117 0 0 1}

test tempco-reach-high-inside "code 0 at 0.99% above 0.600 V is searched and swept in full" -body {
    puts "tempco: running the bench on reach_high_inside.sp"
    set values [tempco_run reach_high_inside.sp]
    puts "tempco:   printed: $values"
    list [dict get $values trim_code] [format %.4f [dict get $values vref_error_pct]] [format %.3f [dict get $values tc_ppm]]
} -result {0 0.9900 0.000}

test tempco-reach-low-inside "code 31 at 0.99% below 0.600 V is searched and swept in full" -body {
    puts "tempco: running the bench on reach_low_inside.sp"
    set values [tempco_run reach_low_inside.sp]
    puts "tempco:   printed: $values"
    list [dict get $values trim_code] [format %.4f [dict get $values vref_error_pct]] [format %.3f [dict get $values tc_ppm]]
} -result {31 0.9900 0.000}

# Bench-side sink at the chosen code: 30 uA / (1 + exp((Vref - 0.45 V) / 5 mV))
test tempco-sink "Vref of 0.47031 V at code 31 gives a sink of 30 uA / (1 + exp(20.31 mV / 5 mV)) = 0.5077 uA" -body {
    puts "tempco: running the bench on sink.sp"
    set cell [sourb::text [file join $::cases tempco sink.sp] "fixture cell"]
    set deck [sourb::bench::compose [bench] {{.temp 27} {.param vdd=1.8}} [list $cell]]
    set values [sourb::spice::run [folder sink.sp] $deck {trim_code vref_v sink_ua}]
    set hand [expr {30.0 / (1 + exp(([dict get $values vref_v] - 0.45) / 0.005))}]
    puts [format "tempco:   printed %s, hand %.5f uA" $values $hand]
    list [dict get $values trim_code] [dict get $values vref_v] [expr {abs([dict get $values sink_ua] / $hand - 1) < 1e-4}] \
        [format %.4f $hand]
} -result {31 0.47031 1 0.5077}

# A point outside the supply is solved once more from a lower V(A), and left out when it
# stays outside
test tempco-retry-once "the points at -40, -35 and -30 C, at 5 V at the exact temperature, are solved again 0.01 K higher and the sweep keeps every point" -body {
    puts "tempco: running the bench on retry_once.sp"
    set values [tempco_run retry_once.sp]
    set text [sourb::text [file join [folder retry_once.sp] output.txt] "ngspice output file"]
    puts "tempco:   printed: $values"
    list [dict get $values trim_code] [format %.3f [dict get $values tc_ppm]] \
        [regexp -all -line {^tempco: -?[0-9]+ C gives .* V outside the supply and is solved again$} $text]
} -result {0 0.000 6}

test tempco-retry-negative "the points at -40, -35 and -30 C, at -5 V at the exact temperature, are solved again 0.01 K higher and the sweep keeps every point" -body {
    puts "tempco: running the bench on retry_negative.sp"
    set values [tempco_run retry_negative.sp]
    set text [sourb::text [file join [folder retry_negative.sp] output.txt] "ngspice output file"]
    puts "tempco:   printed: $values"
    list [dict get $values trim_code] [format %.3f [dict get $values tc_ppm]] \
        [regexp -all -line {^tempco: -?[0-9]+ C gives .* V outside the supply and is solved again$} $text]
} -result {0 0.000 6}

test tempco-retry-lower "the points at -40, -35 and -30 C, at 5 V at the exact temperature and 0.01 K higher, are solved again 0.01 K lower and the sweep keeps every point" -body {
    puts "tempco: running the bench on retry_lower.sp"
    set values [tempco_run retry_lower.sp]
    set text [sourb::text [file join [folder retry_lower.sp] output.txt] "ngspice output file"]
    puts "tempco:   printed: $values"
    list [dict get $values trim_code] [format %.3f [dict get $values tc_ppm]] \
        [regexp -all -line {^tempco: -?[0-9]+ C gives .* V outside the supply and is solved again$} $text]
} -result {0 0.000 9}

test tempco-retry-twice "points at 5 V at every tolerance are left out, and the run fails with no tc_ppm" -body {
    puts "tempco: running the bench on retry_twice.sp"
    set message [failure {tempco_run retry_twice.sp}]
    set text [sourb::text [file join [folder retry_twice.sp] output.txt] "ngspice output file"]
    puts "tempco:   run: $message"
    list [regexp -all -line {^tc_ppm = } $text] [regexp -all -line {lies outside the supply again} $text] \
        [regexp -line {^tempco: the temperature sweep holds 32 of 34 points$} $text]
} -result {0 2 1}

# Missing or garbled input
test tempco-missing-fixture "a missing fixture cell fails before ngspice runs" -body {
    puts "tempco: running the bench on nosuch.sp"
    failure {tempco_run nosuch.sp}
} -match glob -result {fixture cell */tests/cases/tempco/nosuch.sp is missing}

test tempco-garbled-figure "a garbled tc_ppm from the bench fails" -body {
    puts "tempco: running the bench on falling.sp with tc_ppm garbled"
    set message [failure {tempco_run falling.sp [file join $cases tempco garble.sh]}]
    puts "tempco:   run: $message"
    set message
} -match glob -result {ngspice printed tc_ppm = '1.2.3' in */runs/falling/output.txt, which is not a finite number}

removeDirectory runs
cleanupTests
