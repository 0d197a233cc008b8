# Tempco bench

source [file join [file dirname [info script]] common.tcl]

# The bench keeps every Vref in double precision and prints six significant digits; the
# printed Vref at the chosen code is the text that the trim search compares, so a figure is
# good to about 1 uV of Vref, 0.001 ppm/K of TC and 2 uV of intercept
set tolerance {trim_code 0 vref_v 1e-6 vref_error_pct 2e-4 tc_ppm 1e-3 slope_ppm 1e-3 intercept_v 2e-6}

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
        tc_ppm 0.0 slope_ppm 0.0 intercept_v $vref
}

# Box TC with the maximum first: Vref = 0.6 V - 0.1 uV/K^2 (T + 10 C)^2, top at -10 C between
# the sweep's points at -13 and -8 C, so the highest point is -8 C; bottom at 125 C; tangent
# slope over 22 and 32 C
test tempco-box-falling "a Vref falling from its top at -10 C to 125 C gives a box TC of 0.1 uV/K^2 x (135^2 - 2^2) K^2 / (0.600 V x 165 K) = 18.405 ppm/K over the points at -8 and 125 C" -body {
    set vref [expr {0.6 - 1e-7 * 37**2}]
    set slope [expr {-1e-7 * (42**2 - 32**2) / 10.0}]
    misses falling.sp [dict create trim_code 9 vref_v $vref vref_error_pct [expr {(0.6 - $vref) / 0.6 * 100}] \
        tc_ppm [expr {1e-7 * (135**2 - 2**2) / (0.600 * 165) * 1e6}] \
        slope_ppm [expr {-1e-7 * (135**2 - 30**2) / (0.600 * 165) * 1e6}] intercept_v [expr {$vref - 300.15 * $slope}]]
} -result {}

# Box TC with the minimum first: Vref = 0.6 V + 0.1 uV/K^2 (T - 20 C)^2, bottom at 20 C
# between the points at 17 and 22 C, so the lowest point is 22 C; top at 125 C
test tempco-box-rising "a Vref rising from its bottom at 20 C to 125 C gives a box TC of 0.1 uV/K^2 x (105^2 - 2^2) K^2 / (0.600 V x 165 K) = 11.132 ppm/K over the points at 22 and 125 C" -body {
    set vref [expr {0.6 + 1e-7 * 7**2}]
    set slope [expr {1e-7 * (12**2 - 2**2) / 10.0}]
    misses rising.sp [dict create trim_code 22 vref_v $vref vref_error_pct [expr {($vref - 0.6) / 0.6 * 100}] \
        tc_ppm [expr {1e-7 * (105**2 - 2**2) / (0.600 * 165) * 1e6}] \
        slope_ppm [expr {1e-7 * (105**2 - 60**2) / (0.600 * 165) * 1e6}] intercept_v [expr {$vref - 300.15 * $slope}]]
} -result {}

# Intercept of a line whose slope moves 1 uV/K a code, so a sweep at any other code than the
# chosen one would move the intercept by 0.3 mV a code. Both tangent points, 22 and 32 C, are
# good points of the sweep, and the lines stay within 10% of 0.600 V from -40 to 125 C.
test tempco-intercept-ctat "a line of -0.3 mV/K from 0.69 V at 0 K gives the intercept 0.69 V at code 20 and 0.3 mV x 165 K / (0.600 V x 165 K) = 500 ppm/K" -body {
    set vref [expr {0.69 - 3e-4 * 300.15}]
    misses ctat.sp [dict create trim_code 20 vref_v $vref vref_error_pct [expr {(0.6 - $vref) / 0.6 * 100}] \
        tc_ppm [expr {3e-4 / 0.600 * 1e6}] slope_ppm [expr {-3e-4 / 0.600 * 1e6}] intercept_v 0.69]
} -result {}

test tempco-intercept-ptat "a line of 0.3 mV/K from 0.51 V at 0 K gives the intercept 0.51 V at code 5 and 500 ppm/K" -body {
    set vref [expr {0.51 + 3e-4 * 300.15}]
    misses ptat.sp [dict create trim_code 5 vref_v $vref vref_error_pct [expr {($vref - 0.6) / 0.6 * 100}] \
        tc_ppm [expr {3e-4 / 0.600 * 1e6}] slope_ppm [expr {3e-4 / 0.600 * 1e6}] intercept_v 0.51]
} -result {}

# Code search at both ends
test tempco-code-first "a Vref rising 1 mV a code from 0.5997 V keeps code 0 at 0.050 % error" -body {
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

# Sweep with no operating point above 102.5 C: the points at 107 to 125 C fail, 107 C is
# solved again from the 112 C start and fails again, and the sweep is void
test tempco-short-sweep "a sweep whose operating point fails above 102.5 C voids the sweep and prints no tc_ppm, but the trim figures" -body {
    puts "tempco: running the bench on stop.sp"
    set message [failure {tempco_run stop.sp}]
    set text [sourb::text [file join [folder stop.sp] output.txt] "ngspice output file"]
    puts "tempco:   run: $message"
    foreach line [regexp -all -inline -line {^(?:tc_ppm = |tempco: ).*$} $text] {
        puts "tempco:   printed: $line"
    }
    list [string match "ngspice *" $message] [regexp -all -line {^tc_ppm = } $text] \
        [regexp -all -line {^tempco: 1[0-2][0-9] C has no operating point and is solved again$} $text] \
        [regexp -line {^tempco: 107 C at 1000 V lies outside 10% of 0.600 V and the sweep is void$} $text] \
        [regexp -all -line {^vref_error_pct = } $text]
} -result {1 0 18 1 1}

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

test tempco-retry-twice "points at 5 V at every tolerance and from either side void the sweep, and the run prints no tc_ppm" -body {
    puts "tempco: running the bench on retry_twice.sp"
    set message [failure {tempco_run retry_twice.sp}]
    set text [sourb::text [file join [folder retry_twice.sp] output.txt] "ngspice output file"]
    puts "tempco:   run: $message"
    list [regexp -all -line {^tc_ppm = } $text] [regexp -all -line {^tempco: -33 C gives 5 V outside the supply and is solved again$} $text] \
        [regexp -line {^tempco: -33 C at 5 V lies outside 10% of 0.600 V and is solved again from -38 C$} $text] \
        [regexp -line {^tempco: -33 C at 5 V lies outside 10% of 0.600 V and the sweep is void$} $text]
} -result {0 6 1 1}

# Points checked against their neighbours. Run a fixture, print the bench's own lines, and
# return its figures and whether it printed each line of a list
proc checked {fixture lines} {
    puts "tempco: running the bench on $fixture"
    set message [failure {tempco_run $fixture}]
    set text [sourb::text [file join [folder $fixture] output.txt] "ngspice output file"]
    foreach line [regexp -all -inline -line {^(?:\w+ = |tempco: (?!-?[0-9]+ C [0-9.e-]+ V$)).*$} $text] {
        puts "tempco:   printed: $line"
    }
    set result [list [regexp -all -line {^tc_ppm = } $text] [regexp -all -line {^intercept_v = } $text]]
    foreach line $lines {
        lappend result [regexp -line -- "^[string map {. \\. ( \\( ) \\)} $line]\$" $text]
    }
    return $result
}

test tempco-lone-point "a lone point at 1.656 V at 77 C among points at 0.600 V is solved again from 82 C, stays and voids the sweep" -body {
    checked lone.sp {{tempco: 77 C at 1.656 V lies outside 10% of 0.600 V and is solved again from 82 C}
        {tempco: 77 C at 1.656 V lies outside 10% of 0.600 V and the sweep is void}}
} -result {0 0 1 1}

test tempco-point-recovers "a point 0.25 mV above its neighbours when solved from 72 C lies on them when solved again from 82 C, and the sweep passes" -body {
    set result [checked recover.sp {{tempco: 77 C at 0.60025 V lies 0.25 mV off the line through its neighbours and is solved again from 82 C}
        {tempco: 77 C 0.6 V}}]
    lappend result {*}[misses recover.sp [flat 0 0.6]]
} -result {1 1 1 1}

test tempco-point-stays "a point 0.25 mV above its neighbours from every start voids the sweep" -body {
    checked stay.sp {{tempco: 77 C at 0.60025 V lies 0.25 mV off the line through its neighbours and the sweep is void}}
} -result {0 0 1}

# The largest distance from the line through the neighbours on a parabola of 0.1 uV/K^2:
# half the second difference at 5 K steps, 0.1 uV/K^2 x (5 K)^2 = 2.5 uV, at every inner
# point; at the ends, extrapolated over 2 and 3 K, 1.4 and 2.4 uV
test tempco-line-parabola "the points of a parabola of 0.1 uV/K^2 lie at most 2.5 uV off the lines through their neighbours" -body {
    checked falling.sp {{tempco: every point lies within 0.0025 mV of the line through its neighbours and within 10% of 0.600 V}}
} -result {1 1 1}

# Two points off their neighbours: the one further off is solved again first, in both orders
test tempco-worst-cold "of 0.30 mV at 77 C and 0.25 mV at 102 C, the point at 77 C is solved again first and voids the sweep" -body {
    checked two_cold_worse.sp {{tempco: 77 C at 0.6003 V lies 0.3 mV off the line through its neighbours and is solved again from 82 C}
        {tempco: 77 C at 0.6003 V lies 0.3 mV off the line through its neighbours and the sweep is void}
        {tempco: 102 C at 0.60025 V lies 0.25 mV off the line through its neighbours and is solved again from 107 C}}
} -result {0 0 1 1 0}

test tempco-worst-hot "of 0.25 mV at 77 C and 0.30 mV at 102 C, the point at 102 C is solved again first and voids the sweep" -body {
    checked two_hot_worse.sp {{tempco: 102 C at 0.6003 V lies 0.3 mV off the line through its neighbours and is solved again from 107 C}
        {tempco: 102 C at 0.6003 V lies 0.3 mV off the line through its neighbours and the sweep is void}
        {tempco: 77 C at 0.60025 V lies 0.25 mV off the line through its neighbours and is solved again from 82 C}}
} -result {0 0 1 1 0}

# The point at the trim temperature comes from the scan and decides the trim, so it is not
# solved again: off its neighbours, it voids the sweep
test tempco-trim-point "a point at 27 C 0.25 mV above its neighbours at every code voids the sweep without being solved again" -body {
    checked trim_point.sp {{tempco: 27 C at 0.60025 V lies 0.25 mV off the line through its neighbours and the sweep is void}
        {tempco: 27 C at 0.60025 V lies 0.25 mV off the line through its neighbours and is solved again from 32 C}}
} -result {0 0 1 0}

# The line limit of 0.2 mV just inside and just past, above and below the neighbours. A point
# inside stays in the curve and sets the box TC, 0.199 mV / (0.600 V x 165 K) = 2.0101 ppm/K.
test tempco-line-high-inside "a point 0.199 mV above its neighbours passes and gives a box TC of 2.0101 ppm/K" -body {
    misses line_high_inside.sp [dict create trim_code 0 vref_v 0.6 tc_ppm [expr {0.199e-3 / (0.600 * 165) * 1e6}] slope_ppm 0.0 intercept_v 0.6]
} -result {}

test tempco-line-low-inside "a point 0.199 mV below its neighbours passes and gives a box TC of 2.0101 ppm/K" -body {
    misses line_low_inside.sp [dict create trim_code 0 vref_v 0.6 tc_ppm [expr {0.199e-3 / (0.600 * 165) * 1e6}] slope_ppm 0.0 intercept_v 0.6]
} -result {}

test tempco-line-high-past "a point 0.201 mV above its neighbours is solved again, stays and voids the sweep" -body {
    checked line_high_past.sp {{tempco: 77 C at 0.600201 V lies 0.201 mV off the line through its neighbours and the sweep is void}}
} -result {0 0 1}

test tempco-line-low-past "a point 0.201 mV below its neighbours is solved again, stays and voids the sweep" -body {
    checked line_low_past.sp {{tempco: 77 C at 0.599799 V lies 0.201 mV off the line through its neighbours and the sweep is void}}
} -result {0 0 1}

# A tangent point outside the supply from every start voids the figure; the cases with both
# tangent points good are tempco-intercept-ctat and tempco-intercept-ptat
test tempco-tangent-bad "a tangent point of 5 V at 22 C is solved again from 17 C, stays, and the bench prints no intercept_v" -body {
    checked tangent_high.sp {{tempco: 22 C at 5 V lies outside 10% of 0.600 V and is solved again from 17 C}
        {tempco: 22 C at 5 V lies outside 10% of 0.600 V and the sweep is void}}
} -result {0 0 1 1}

# The trim scan in order. Run a fixture and return the chosen code and Vref, or the failure,
# and whether the bench printed each line of a list
proc scanned {fixture lines} {
    puts "tempco: running the bench on $fixture"
    if {[catch {tempco_run $fixture} values]} {
        set result [list "no figures"]
    } else {
        set result [list [dict get $values trim_code] [dict get $values vref_v]]
    }
    set text [sourb::text [file join [folder $fixture] output.txt] "ngspice output file"]
    foreach line [regexp -all -inline -line {^(?:\w+ = |tempco: (?!-?[0-9]+ C [0-9.e-]+ V$)).*$} $text] {
        puts "tempco:   printed: $line"
    }
    foreach line $lines {
        lappend result [regexp -line -- "^$line\$" $text]
    }
    return $result
}

test tempco-scan-recovers "code 5, 10 mV low when solved from code 0, is solved again from code 6 and lies in order, and code 16 is chosen" -body {
    scanned scan_recover.sp {{tempco: code 4 is solved again from the solution of code 3}
        {tempco: code 5 is solved again from the solution of code 6} {tempco: code 5 gives 0.5989 V}}
} -result {16 0.6 1 1 1}

test tempco-scan-stays "code 5, 10 mV low from every start, leaves the scan out of order and the run prints no figure" -body {
    scanned scan_stay.sp {{tempco: codes 4 and 5 stay out of order after they are solved again}
        {tempco: the trim scan stays out of order and the run is void}}
} -result {{no figures} 1 1}

test tempco-scan-best "the best code 16, 10 mV low when solved from code 0, is solved again from code 17 and chosen, not its neighbour 15 or 17" -body {
    scanned scan_best.sp {{tempco: code 16 is solved again from the solution of code 17} {tempco: code 16 gives 0.6 V}}
} -result {16 0.6 1 1}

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
