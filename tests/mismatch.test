# Mismatch Monte Carlo

source [file join [file dirname [info script]] common.tcl]

set kit [sourb::kit::load sky130]
set params [file join $cases mismatch params.spice]
set work [makeDirectory work]

# A kit whose mismatch section names the test constants: one MOS device and one resistor
set test_kit [dict replace $kit mismatch [dict create seed 7 samples 200 file $params devices {
    nfet {model test_nfet type n sizes {{4 4} {8 8}} current 1e-6 parameter sw_mm_vth0_test_nfet}
    res {model test_res type r sizes {{0.35 20} {0.35 80}} current 1e-6 parameter sw_mm_test_res
        head sw_mm_test_res_head nodes {t1 t2}}
}]]

# Return count differences of zero mean whose sample sigma is exactly the one given
proc differences {count sigma} {
    set values {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend values [expr {sin(1.7 * $index) + 0.5 * cos(0.31 * $index * $index)}]
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set values [lmap value $values {expr {$value - $mean}}]
    set scale [expr {$sigma / [sourb::mismatch::sigma $values]}]
    return [lmap value $values {expr {$value * $scale}}]
}

# Write a run's output.txt from pair differences; a resistor run also prints its head share
proc write_run {folder type differences {head ""}} {
    file mkdir $folder
    set lines [list "Circuit: * test" "No. of Data Rows : 1"]
    set pair 0
    foreach difference $differences {
        incr pair
        if {$type eq "r"} {
            set b 1.0e5
            set a [expr {$b * (1 + $difference)}]
        } else {
            set a [expr {0.6 + $difference / 2}]
            set b [expr {0.6 - $difference / 2}]
        }
        lappend lines [format "a_%d = %.12e" $pair $a] [format "b_%d = %.12e" $pair $b]
    }
    if {$head ne ""} {
        lappend lines "head = $head"
    }
    lappend lines "ngspice-45 done"
    sourb::write [file join $folder output.txt] [join $lines \n]\n
}

# Fill every run of a kit under base with differences of the expected pair sigma times a
# factor per device and size (default 1)
proc fill {kit base {factors {}}} {
    foreach run [sourb::mismatch::runs $kit] {
        dict with run {}
        set constant [sourb::mismatch::stated $::params $parameter]
        set factor [expr {[dict exists $factors $device,$which] ? [dict get $factors $device,$which] : 1.0}]
        if {$type eq "r"} {
            set head_constant [sourb::mismatch::stated $::params $head]
            set expected [sourb::mismatch::resistor_sigma $constant $head_constant 0.01 $width $length]
            write_run [file join $base $folder] r [differences $samples [expr {$factor * $expected}]] 0.01
        } else {
            set expected [sourb::mismatch::pair_sigma $constant $width $length]
            write_run [file join $base $folder] $type [differences $samples [expr {$factor * $expected}]]
        }
    }
}

# Hand calculations
test sigma-hand {sample sigma of 1 2 3 4 is sqrt(5/3)} -body {
    format %.6f [sourb::mismatch::sigma {1 2 3 4}]
} -result 1.290994

test sigma-one {a sigma of one value fails} -body {
    failure {sourb::mismatch::sigma {1.0}}
} -match glob -result "*needs two values*"

test sigma-garbled {a sigma of a garbled value fails} -body {
    failure {sourb::mismatch::sigma {1.0 2.0 nan}}
} -match glob -result "*not a finite number*"

test pair-hand {pair sigma of 3.356 mV um at 4 x 4 um is sqrt(2) 3.356 / 4 = 1.1865 mV} -body {
    format %.4f [expr {1e3 * [sourb::mismatch::pair_sigma 3.356e-3 4 4]}]
} -result 1.1865

test pelgrom-hand {1.1865 mV at 4 x 4 um gives 4.746 mV um} -body {
    format %.3f [expr {1e3 * [sourb::mismatch::pelgrom 1.1865e-3 4 4]}]
} -result 4.746

# (0.99 x 0.0464)^2 / 7 + 2 (0.005 x 0.063)^2 / 0.35 = 3.02013e-4, times 2, root: 0.024577
test resistor-hand {resistor pair sigma with 1% of R in the heads, 0.35 x 20 um} -body {
    format %.5f [sourb::mismatch::resistor_sigma 0.0464 0.063 0.01 0.35 20]
} -result 0.02458

test log-error-hand {standard error of ln sigma at 200 samples is 1 / sqrt(398)} -body {
    format %.5f [sourb::mismatch::log_error 200]
} -result 0.05013

# Area scaling: bound 3 x sqrt(2) / sqrt(2 x 199) = 0.21266 about -ln(2) for 16 and 64 um2
foreach {name offset verdict} {
    scaling-inside-high 0.2120 pass scaling-past-high 0.2135 fail
    scaling-inside-low -0.2120 pass scaling-past-low -0.2135 fail
} {
    test $name "second size's ln sigma ratio [format %+.4f $offset] from the area scaling" -body {
        set second [expr {exp(-log(2.0) + $offset)}]
        set message [failure {sourb::mismatch::scaling dev {1.0 16} [list $second 64] 200}]
        expr {$message eq "no error" ? "pass" : "fail"}
    } -result $verdict
}

test scaling-order {the scaling check does not depend on which size is named first} -body {
    set a [sourb::mismatch::scaling dev {1.0 16} {0.5 64} 200]
    set b [sourb::mismatch::scaling dev {0.5 64} {1.0 16} 200]
    list [format %.4f [dict get $a measured]] [format %.4f [dict get $b measured]] \
        [format %.4f [dict get $a expected]] [format %.4f [dict get $b expected]]
} -result {-0.6931 0.6931 -0.6931 0.6931}

# Stated against measured: bound 3 / sqrt(398) = 0.15038 on the log
foreach {name ln verdict} {
    stated-inside-high 0.1500 pass stated-past-high 0.1510 fail
    stated-inside-low -0.1500 pass stated-past-low -0.1510 fail
} {
    test $name "measured sigma exp([format %+.4f $ln]) times the stated one" -body {
        set message [failure {sourb::mismatch::agreement dev [expr {exp($ln)}] 1.0 200}]
        expr {$message eq "no error" ? "pass" : "fail"}
    } -result $verdict
}

# Stated constants
test stated-read {a constant is read by name from a model file} -body {
    sourb::mismatch::stated $params sw_mm_vth0_test_lvt
} -result 5.456e-03

test stated-missing {a constant that the file does not state fails} -body {
    failure {sourb::mismatch::stated $params sw_mm_vth0_test_absent}
} -match glob -result "*states no parameter sw_mm_vth0_test_absent"

test stated-twice {a constant stated twice fails} -body {
    failure {sourb::mismatch::stated $params sw_mm_vth0_test_twice}
} -match glob -result "*more than once"

test stated-garbled {a constant that is an expression fails} -body {
    failure {sourb::mismatch::stated $params sw_mm_vth0_test_garbled}
} -match glob -result "*not a plain number"

test stated-no-file {a missing model file fails} -body {
    failure {sourb::mismatch::stated [file join $work absent.spice] sw_mm_vth0_test_nfet}
} -match glob -result "*absent.spice*"

test stated-kit {the kit's file states the constants named in kits/sky130.tcl} -body {
    set settings [sourb::mismatch::settings $kit]
    set file [sourb::kit::path [dict get $settings file]]
    lmap device {nfet_01v8 nfet_01v8_lvt pfet_01v8} {
        sourb::mismatch::stated $file [dict get $settings devices $device parameter]
    }
} -result {3.356e-03 5.456e-03 5.856e-03}

# Decks and jobs
test jobs-kit {ten runs, each in its own folder with its own seed} -body {
    set jobs [sourb::mismatch::jobs $kit]
    set seeds [lmap job $jobs {regexp -inline {seed=\d+} [lindex $job 1]}]
    list [llength $jobs] [llength [lsort -unique [lmap job $jobs {lindex $job 0}]]] [llength [lsort -unique $seeds]]
} -result {10 10 10}

test deck-seed-pairs {a deck draws 200 pairs from the kit's mismatch section with its seed written} -body {
    set run [lindex [sourb::mismatch::runs $kit] 0]
    set deck [sourb::mismatch::deck $kit $run]
    set section [join [sourb::kit::models $kit [sourb::kit::named $kit tt] 1] \n]
    list [expr {[string first \n$section\n $deck] > 0}] \
        [regexp -all -line {^\.option seed=1301$} $deck] [regexp -all -line {^\.param MC_MM_SWITCH=1$} $deck] \
        [regexp -all -line {^xa_\d+ } $deck] [regexp -all -line {^xb_\d+ } $deck] [regexp -all -line {^print a_\d+ b_\d+$} $deck]
} -result {1 1 1 200 200 200}

test deck-resistor {a resistor deck prints the head share of its first segment} -body {
    set run [lindex [sourb::mismatch::runs $kit] end]
    set deck [sourb::mismatch::deck $kit $run]
    list [dict get $run device] [regexp -all -line {^print head$} $deck] [regexp -all -line {^ia_1 0 da_1 dc 1e-5$} $deck]
} -result {res_xhigh_po_w2p85 1 1}

test settings-nokit {the kit name nokit fails} -body {
    failure {sourb::mismatch::jobs [sourb::kit::load nokit]}
} -match glob -result "unknown kit 'nokit'*"

test settings-none {a kit without a mismatch section fails, naming the kit} -body {
    failure {sourb::mismatch::jobs [dict remove $kit mismatch]}
} -result "kit sky130 has no mismatch section (kits/sky130.tcl)"

test settings-one-size {a device with one size fails, since the scaling needs a second} -body {
    set one $test_kit
    dict set one mismatch devices nfet sizes {{4 4}}
    failure {sourb::mismatch::jobs $one}
} -match glob -result "*needs a reference size and a second size"

# Reading runs
test pairs-read {a run's differences and mean are read back} -body {
    set folder [file join $work read]
    write_run $folder n [differences 200 1e-3]
    set read [sourb::mismatch::pairs $folder n 200]
    list [llength [dict get $read differences]] [format %.6f [sourb::mismatch::sigma [dict get $read differences]]] \
        [format %.4f [dict get $read mean]]
} -result {200 0.001000 0.6000}

test pairs-missing {a run without output.txt fails} -body {
    file mkdir [file join $work empty]
    failure {sourb::mismatch::pairs [file join $work empty] n 200}
} -match glob -result "*output.txt*"

test pairs-short {a run of 199 pairs fails} -body {
    set folder [file join $work short]
    write_run $folder n [differences 199 1e-3]
    failure {sourb::mismatch::pairs $folder n 200}
} -match glob -result "*holds 199 pairs, not 200"

test pairs-garbled {a run with a garbled value fails} -body {
    set folder [file join $work garbled]
    write_run $folder n [differences 200 1e-3]
    set text [string map {"a_17 = " "a_17 = 0.6x"} [sourb::text [file join $folder output.txt] run]]
    sourb::write [file join $folder output.txt] $text
    failure {sourb::mismatch::pairs $folder n 200}
} -match glob -result "*a_17*not a finite number"

test pairs-gap {a run that skips one pair and prints another fails} -body {
    set folder [file join $work gap]
    write_run $folder n [differences 200 1e-3]
    set text [string map {"b_50 = " "b_201 = "} [sourb::text [file join $folder output.txt] run]]
    sourb::write [file join $folder output.txt] $text
    failure {sourb::mismatch::pairs $folder n 200}
} -match glob -result "*has no b_50"

test pairs-no-head {a resistor run without its head share fails} -body {
    set folder [file join $work nohead]
    write_run $folder r [differences 200 0.01]
    failure {sourb::mismatch::pairs $folder r 200}
} -match glob -result "*no value for 'head'*"

test pairs-error {a run in which ngspice printed an error fails} -body {
    set folder [file join $work error]
    write_run $folder n [differences 200 1e-3]
    set text [string map {"No. of Data Rows" "Error: no such vector\nNo. of Data Rows"} [sourb::text [file join $folder output.txt] run]]
    sourb::write [file join $folder output.txt] $text
    failure {sourb::mismatch::pairs $folder n 200}
} -match glob -result "*reported an error*"

# Reduction: the nfet at 4 x 4 um gives sqrt(2) 3.356 / 4 x 4 = 4.746 mV um; the resistor at
# 0.35 x 20 um gives 0.024577 x sqrt(7) = 6.502 % um
test reduce-hand {runs at the stated sigma give the stated Pelgrom coefficients} -body {
    set base [file join $work reduce]
    fill $test_kit $base
    sourb::mismatch::reduce $test_kit $base "test line"
    set text [sourb::text [file join $base mismatch.tcl] result]
    set mismatch {}
    eval [join [lrange [split $text \n] 1 end] \n]
    list [string match "# Generated by `test line` (lib/sourb/mismatch.tcl); do not edit" [lindex [split $text \n] 0]] \
        [format %.3f [dict get $mismatch nfet avt_mv_um]] [format %.3f [dict get $mismatch nfet stated_mv_um]] \
        [lmap value [dict get $mismatch nfet sigma_mv] {format %.4f $value}] [format %.3f [dict get $mismatch res ar_pct_um]]
} -result {1 4.746 3.356 {1.1865 0.5933} 6.502}

test reduce-double {a device at twice the stated sigma fails, naming it} -body {
    set base [file join $work double]
    fill $test_kit $base {nfet,second 2.0}
    failure {sourb::mismatch::reduce $test_kit $base "test line"}
} -match glob -result "*mismatch fails: nfet at W = 8 um, L = 8 um: measured sigma is 2.000 times*; nfet: ln(sigma ratio) 0.0000*"

test reduce-no-area-scaling {a second size with the sigma of the first fails the scaling} -body {
    set base [file join $work flat]
    fill $test_kit $base {res,second 2.0}
    failure {sourb::mismatch::reduce $test_kit $base "test line"}
} -match glob -result "*mismatch fails: res at W = 0.35 um, L = 80 um*; res: ln(sigma ratio) 0.0*over the bound*"

test reduce-missing-run {a run that did not print fails, naming the device} -body {
    set base [file join $work missing]
    fill $test_kit $base
    file delete [file join $base mismatch test_nfet_w8_l8 output.txt]
    failure {sourb::mismatch::reduce $test_kit $base "test line"}
} -match glob -result "nfet at W = 8 um, L = 8 um: *output.txt*"

# The sizing coefficient is the greatest of the two measured ones and the stated pair's
# 4.746 mV um: a size drawn at 1.1 times the stated sigma gives 4.746 x 1.1 = 5.221 mV um,
# whichever size it is; both sizes drawn below it leave 4.746 mV um
foreach {name factors result} {
    sizing-second-high {nfet,reference 0.95 nfet,second 1.1} 5.221
    sizing-first-high {nfet,reference 1.1 nfet,second 0.95} 5.221
    sizing-stated-high {nfet,reference 0.95 nfet,second 0.9} 4.746
} {
    test $name "sizing coefficient with measured sigmas [dict values $factors] times the stated ones" -body {
        set base [file join $work $name]
        fill $test_kit $base $factors
        sourb::mismatch::reduce $test_kit $base "test line"
        set mismatch {}
        eval [join [lrange [split [sourb::text [file join $base mismatch.tcl] result] \n] 1 end] \n]
        format %.3f [dict get $mismatch nfet avt_sizing_mv_um]
    } -result $result
}

# One short run of ngspice: 20 pairs of the input device, the same deck twice and a second seed
test ngspice-repeat {a fixed seed repeats its draw, another seed draws another} -body {
    set short [dict replace $kit mismatch [dict merge [dict get $kit mismatch] [dict create samples 20 devices \
        [dict create lvt [dict get $kit mismatch devices nfet_01v8_lvt]]]]]
    set base [file join $work ngspice]
    set run [lindex [sourb::mismatch::runs $short] 0]
    set other [dict replace $run seed 99]
    set folders {first again other}
    foreach folder $folders deck [list [sourb::mismatch::deck $short $run] [sourb::mismatch::deck $short $run] \
            [sourb::mismatch::deck $short $other]] {
        sourb::spice::prepare [file join $base $folder] $deck [sourb::kit::init $short]
    }
    sourb::spice::batch $base $folders repeat
    set first [dict get [sourb::mismatch::pairs [file join $base first] n 20] differences]
    set again [dict get [sourb::mismatch::pairs [file join $base again] n 20] differences]
    set second [dict get [sourb::mismatch::pairs [file join $base other] n 20] differences]
    set sigma [sourb::mismatch::sigma $first]
    list [expr {$first eq $again}] [expr {$first ne $second}] [expr {[llength [lsort -unique $first]] == 20}] \
        [expr {$sigma > 0.3 * [sourb::mismatch::pair_sigma 5.456e-3 4 4] && $sigma < 3 * [sourb::mismatch::pair_sigma 5.456e-3 4 4]}]
} -result {1 1 1 1}

cleanupTests
