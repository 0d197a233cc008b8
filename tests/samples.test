# Mismatch samples against the TC budget

source [file join [file dirname [info script]] common.tcl]

set fixtures [file join $cases samples]
set command "bin/sourb samples sky130"

# Judge a fixture run against a fixture sizing and pending list, print the outcome and
# return {status text}
proc judge {run {size size.tcl} {pending pending_none}} {
    set status [catch {sourb::samples::judge [file join $::fixtures $run] [file join $::fixtures $size] \
        [file join $::fixtures $pending] $::command} text]
    puts "samples: $run, $size, $pending: status $status, last line '[lindex [split $text \n] end]'"
    return [list $status $text]
}

# Return the budget of the fixture sizing with some figures replaced
proc budget {args} {
    set budget [sourb::samples::budget [file join $::fixtures size.tcl]]
    return [dict merge $budget $args]
}

# Compare sampled figures with a budget and print the reasons
proc compare {budget sampled} {
    set reasons [sourb::samples::compare $budget $sampled]
    puts "samples: [dict get $budget slope_sigma] ppm/K, [dict get $budget intercept_sigma] V against {$sampled}: {$reasons}"
    return $reasons
}

# Return the sampled figures that agree with the fixture budget, with one figure replaced
proc sampled {{figure ""} {mean ""} {sigma ""}} {
    set sampled {slope {-16.28 10.2} intercept {0.602236 0.004}}
    if {$figure ne ""} {
        dict set sampled $figure [list $mean $sigma]
    }
    return $sampled
}

# Read the three-sample run, whose figures are exact
test samples-statistics "slope_ppm -20, -5 and 10 give a mean of -5 and a sigma of 15 ppm/K; intercept_v 0.598, 0.602 and 0.606 give 0.602 and 0.004 V" -body {
    lassign [sourb::samples::report [file join $fixtures three report.json]] count
    set values [sourb::samples::values [file join $fixtures three] $count]
    lassign [sourb::samples::statistics [dict get $values slope]] slope_mean slope_sigma
    lassign [sourb::samples::statistics [dict get $values intercept]] intercept_mean intercept_sigma
    puts "samples: count $count, slope $slope_mean $slope_sigma, intercept $intercept_mean $intercept_sigma"
    list $count $slope_mean $slope_sigma [expr {abs($intercept_mean - 0.602) < 1e-12}] \
        [expr {abs($intercept_sigma - 0.004) < 1e-12}]
} -result {3 -5.0 15.0 1 1}

test samples-statistics-one "one value gives no sigma" -body {
    failure {sourb::samples::statistics {1.0}}
} -result "a standard deviation needs two values or more, not 1"

# Hold the sigma ratio just inside and just past each bound, with the budget high (ratio below
# 1) and low (ratio above 1)
foreach {figure mean spread} {slope -16.28 10.2 intercept 0.602236 0.004} {
    foreach {side ratio verdict} {high 0.76 agrees high 0.74 misses low 1.24 agrees low 1.26 misses} {
        test samples-sigma-$figure-$side-$ratio "a sampled $figure sigma of $ratio times the budget's $verdict" -body {
            set reasons [compare [budget] [sampled $figure $mean [expr {$ratio * $spread}]]]
            list [llength [dict get $reasons slope]] [llength [dict get $reasons intercept]]
        } -result [expr {$verdict eq "misses" ? ($figure eq "slope" ? {1 0} : {0 1}) : {0 0}}]
    }
}

test samples-sigma-ends "sampled sigmas of exactly 0.75 and 1.25 times the budget's agree" -body {
    set budget [budget slope_sigma 10.0]
    list [compare $budget [sampled slope -16.28 7.5]] [compare $budget [sampled slope -16.28 12.5]]
} -result {{slope {} intercept {}} {slope {} intercept {}}}

test samples-sigma-reason "a slope sigma past the bound is named with its ratio" -body {
    dict get [compare [budget] [sampled slope -16.28 [expr {1.26 * 10.2}]]] slope
} -result {{slope_ppm sigma 12.852 ppm/K is 1.2600 of the budget's 10.2 ppm/K, outside 0.75 to 1.25}}

# Hold the sampled mean just inside and just past one budget sigma on both sides
foreach {figure mean spread} {slope -16.28 10.2 intercept 0.602236 0.004} {
    foreach {offset verdict} {0.99 agrees 1.01 misses -0.99 agrees -1.01 misses} {
        test samples-mean-$figure-$offset "a sampled $figure mean $offset budget sigma from the budget's $verdict" -body {
            set reasons [compare [budget] [sampled $figure [expr {$mean + $offset * $spread}] $spread]]
            list [llength [dict get $reasons slope]] [llength [dict get $reasons intercept]]
        } -result [expr {$verdict eq "misses" ? ($figure eq "slope" ? {1 0} : {0 1}) : {0 0}}]
    }
}

test samples-mean-reason "an intercept mean past one sigma is named with its offset" -body {
    dict get [compare [budget] [sampled intercept [expr {0.602236 - 1.01 * 0.004}] 0.004]] intercept
} -result {{intercept_v mean 0.598196 V lies -1.0100 budget sigma from the budget's 0.602236 V}}

# Check the odds at one point by hand: with limit - fixed at 2 sigma one sample passes with
# P(|x| < 2 sigma) = 0.9545 from the normal table, and 40 of 40 with 0.9545^40 = 0.15525
test samples-odds "limit 50, fixed 30 and sigma 10 ppm/K give odds of 0.15525 for 40 of 40" -body {
    set odds [sourb::budget::odds 30.0 10.0 50 40]
    puts "samples: odds $odds, by hand 0.15525"
    expr {abs($odds - 0.15525) < 1e-4}
} -result 1

# Print the fixture's comparison and judge it
test samples-printout "the 40 samples of the fixture run agree with the fixture budget" -body {
    lassign [judge run] status text
    puts $text
    set lines [split $text \n]
    list $status [llength [lsearch -all $lines "*  agrees"]] \
        [lindex $lines end-1] [lindex $lines end]
} -result {0 2 {odds that 40 of 40 samples pass 50 ppm/K: 0.96282 at the budget's sigma, 0.982583 at the samples' sigma} {samples: the 40 samples agree with the budget, each sigma within 0.75 to 1.25 times the budget's and each mean within one budget sigma}}

# Excuse a miss only when the pending list names it with figures
test samples-pending-listed-miss "a miss that the pending list names passes" -body {
    lassign [judge run size_miss.tcl pending_listed] status text
    list $status [string match "samples: the miss is listed as miss:budget-samples in tests/cases/samples/pending_listed (the 40 samples *): slope_ppm sigma 9.5922 ppm/K is 1.4757 of*" \
        [lindex [split $text \n] end]]
} -result {0 1}

test samples-pending-listed-pass "an agreement that the pending list names as a miss fails" -body {
    lassign [judge run size.tcl pending_listed] status text
    list $status [string match "*miss:budget-samples in tests/cases/samples/pending_listed lists a miss, so the row must be removed" $text]
} -result {1 1}

test samples-pending-unlisted-miss "a miss that the pending list does not name fails" -body {
    lassign [judge run size_miss.tcl pending_none] status text
    list $status [lindex [split $text \n] end]
} -result {1 {samples fail: slope_ppm sigma 9.5922 ppm/K is 1.4757 of the budget's 6.5 ppm/K, outside 0.75 to 1.25}}

test samples-pending-bare "a pending row that gives no figures fails" -body {
    lassign [judge run size_miss.tcl pending_bare] status text
    list $status [string match "*\nsamples fail: the row miss:budget-samples of tests/cases/samples/pending_bare gives no figures: 'the samples miss the budget'" $text]
} -result {1 1}

test samples-pending-absent "a missing pending list names no miss, so a miss fails" -body {
    lindex [judge run size_miss.tcl no_such_pending] 0
} -result 1

# Fail on every run that cannot be read
foreach {run pattern} {
    no_report {*signoff report tests/cases/samples/no_report/report.json is missing*}
    bad_json {*signoff report tests/cases/samples/bad_json/report.json does not parse: *}
    no_spec {*signoff report */no_spec/report.json has no spec check*}
    no_item {*signoff report */no_item/report.json has no item tc_mismatch/schematic*}
    no_samples {*the tc_mismatch/schematic item of signoff report * names no tt samples: 'there is no \[\[bench\]\] named tempco yet'*}
    missing_sample {*sample folder */missing_sample/spec/tempco/tt_sample_2 is missing*}
    missing_log {*sample log */missing_log/spec/tempco/tt_sample_2/run.log is missing*}
    garbled {*ngspice printed slope_ppm = '-5.0.1' in */garbled/spec/tempco/tt_sample_2/run.log, which is not a finite number*}
    infinite {*ngspice printed intercept_v = 'inf' in */infinite/spec/tempco/tt_sample_2/run.log, which is not a finite number*}
    no_slope {*ngspice printed no value for 'slope_ppm' in */no_slope/spec/tempco/tt_sample_2/run.log*}
} {
    test samples-run-$run "the run $run fails" -body {
        lassign [judge $run] status text
        list $status [string match "*samples cannot be compared: *" $text] [string match $pattern $text]
    } -result {1 1 1}
}

# Fail on every sizing file that holds no budget to compare
foreach {size pattern} {
    size_absent.tcl {*sizing file tests/cases/samples/size_absent.tcl is missing*}
    size_no_entry.tcl {*sizing file */size_no_entry.tcl has no entry samples flat*}
    size_no_key.tcl {*sizing file */size_no_key.tcl has no intercept_sigma in its entry samples flat*}
    size_garbled.tcl {*sizing file */size_garbled.tcl has samples flat slope_sigma '10.2x', which is not a finite number*}
} {
    test samples-size-[file rootname $size] "the sizing file $size fails" -body {
        lassign [judge run $size] status text
        list $status [string match $pattern $text]
    } -result {1 1}
}

test samples-budget-fixed "a budget whose fixed part reaches its limit fails" -body {
    set file [makeFile "dict set size samples flat {slope_mean 0 slope_sigma 1 intercept_mean 0.6 intercept_sigma 0.004 fixed 50 limit 50 factor 3.3}" fixed.tcl]
    failure {sourb::samples::budget $file}
} -match glob -result "sizing file * has a fixed part of 50 ppm/K, not below its limit of 50 ppm/K"

# Run the command on a kit that does not exist
test samples-command-nokit "bin/sourb samples nokit exits 1 and names the kit" -body {
    set status [catch {exec [info nameofexecutable] [file join $root bin sourb] samples nokit 2>@1} output]
    puts "samples: $output"
    list $status [string match "*unknown kit 'nokit'*" $output]
} -result {1 1}

cleanupTests
