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
test jobs-kit {ten device runs and 18 PNP runs, each in its own folder with its own seed} -body {
    set jobs [sourb::mismatch::jobs $kit]
    set seeds [lmap job $jobs {regexp -inline {seed=\d+} [lindex $job 1]}]
    list [llength $jobs] [llength [lsort -unique [lmap job $jobs {lindex $job 0}]]] [llength [lsort -unique $seeds]] \
        [lindex $seeds 9] [lindex $seeds 10] [lindex $seeds end]
} -result {28 28 28 seed=1310 seed=1311 seed=1328}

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

# PNP card reader
set pnp_models [file join $cases mismatch pnp_models.spice]
set pnp_global [file join $cases mismatch pnp_global.spice]
set pnp_variables {is mm_is bf mm_bf}

test pnp-card-read {the fixture card gives 0.2 x 1% and 0.5 x 4%, nf 1.000 x 1.002 and the plain card values} -body {
    set card [sourb::mismatch::card $pnp_models $pnp_global test_pnp $pnp_variables]
    list [dict get $card card] [dict get $card pins] [dict get $card variables is parameter] \
        [lmap key {sigma_is sigma_bf nf xti tnom_c ise ne eg xtb} {format %.6g [dict get $card $key]}]
} -result {test_pnp_model {c b e} sw_mm_test_pnp_is {0.002 0.02 1.002 4 25 8e-16 1.6 1.12 1.7}}

test pnp-card-factor {a mismatch_factor of 2 doubles both sigmas} -body {
    set card [sourb::mismatch::card $pnp_models $pnp_global test_pnp $pnp_variables 2.0]
    list [format %.6g [dict get $card sigma_is]] [format %.6g [dict get $card sigma_bf]]
} -result {0.004 0.04}

foreach {name subcircuit message} {
    pnp-card-no-nf test_pnp_no_nf "*test_pnp_no_nf_model*states no nf"
    pnp-card-garbled-xti test_pnp_garbled_xti "xti of the card test_pnp_garbled_xti_model '4.0x*( 1+mm_is)' is garbled"
    pnp-card-twice-tref test_pnp_twice_tref "*states tref more than once"
    pnp-card-absent-constant test_pnp_absent_constant "*states no parameter sw_mm_test_pnp_absent_is"
    pnp-card-twice-constant test_pnp_twice_constant "*states parameter sw_mm_test_pnp_twice_is more than once"
    pnp-card-garbled-constant test_pnp_garbled_constant "*sw_mm_test_pnp_garbled_is*not a plain number"
    pnp-card-garbled-variable test_pnp_garbled_variable "*states mm_is = '*AGAUSS(0,1.0,3)*', not FACTOR*"
    pnp-card-twice-variable test_pnp_twice_variable "*states mm_bf more than once"
    pnp-card-fixed-xti test_pnp_fixed_xti "*states xti = '4.0', not scaled by (1+mm_is)"
    pnp-card-tlev test_pnp_tlev "*states tlev = 1, not the default 0*"
    pnp-card-absent-subcircuit test_pnp_absent "*has no subcircuit test_pnp_absent"
} {
    test $name "the card reader fails on $subcircuit" -body {
        failure {sourb::mismatch::card $pnp_models $pnp_global $subcircuit $pnp_variables}
    } -match glob -result $message
}

test pnp-card-no-file {a missing model file fails} -body {
    failure {sourb::mismatch::card [file join $work absent.spice] $pnp_global test_pnp $pnp_variables}
} -match glob -result "*absent.spice is missing"

test pnp-card-kit {the kit's PNP: 0.13 x 1.662% and 0.45 x 5.537%, nf 1.0009, xti 5, tref 30 C, mismatch_factor 1} -body {
    set card [sourb::mismatch::pnp_card $kit]
    list [dict get $card variables is factor] [dict get $card variables bf factor] \
        [lmap key {sigma_is sigma_bf nf xti tnom_c mismatch_factor} {format %.6g [dict get $card $key]}]
} -result {0.13 0.45 {0.0021606 0.0249165 1.0009 5 30 1}}

test pnp-kit-currents {the kit checks the PNP at the fit's pair of currents} -body {
    expr {[dict get $kit mismatch pnp currents] eq [dict get $kit fit pair]}
} -result 1

# Shifts: (k/q) 398.15 K = 34.310 mV, 1 + 5 ln(398.15 / 303.15) = 2.36301, so 1e-3 gives
# -81.075 uV; (k/q) 233.15 K = 20.091 mV times 0.025 x 0.1 gives 50.228 uV
test is-shift-hand {IS and XTI raised by 1e-3 at 125 C, nf 1, xti 5, tref 30 C, -81.075 uV} -body {
    format %.3f [expr {1e6 * [sourb::mismatch::is_shift 1e-3 1.0 5.0 303.15 398.15]}]
} -result -81.075

test is-shift-at-tnom {at tref the xti part vanishes: -(k/q) 303.15 K x 1e-3 = -26.123 uV} -body {
    format %.3f [expr {1e6 * [sourb::mismatch::is_shift 1e-3 1.0 5.0 303.15 303.15]}]
} -result -26.123

test beta-shift-hand {beta raised by 2.5% at -40 C with IB/IE 0.1, nf 1, 50.228 uV} -body {
    format %.3f [expr {1e6 * [sourb::mismatch::beta_shift 0.025 1.0 0.1 233.15]}]
} -result 50.228

foreach {name script message} {
    is-shift-garbled {sourb::mismatch::is_shift 1e-3 nan 5.0 303.15 398.15} "IS shift nf 'nan' is not a number"
    is-shift-zero-kelvin {sourb::mismatch::is_shift 1e-3 1.0 5.0 303.15 0} "IS shift temperatures 303.15 K and 0 K are not both above 0 K"
    beta-shift-garbled {sourb::mismatch::beta_shift 0.025 1.0 0.1x 233.15} "beta shift ratio '0.1x' is not a number"
    beta-shift-ratio-one {sourb::mismatch::beta_shift 0.025 1.0 1.0 233.15} "beta shift IB/IE 1.0 is not from 0 up to 1"
    beta-shift-ratio-negative {sourb::mismatch::beta_shift 0.025 1.0 -0.01 233.15} "beta shift IB/IE -0.01 is not from 0 up to 1"
} {
    test $name "a shift with a bad input fails" -body {
        failure $script
    } -result $message
}

# The fixture card at 100 nA, 0.62 V and 27 C: factlog = (300.15/298.15 - 1) 1.12 / 25.865 mV
# + 4 ln(300.15/298.15) = 0.31721, ISE(T) = 8e-16 exp(0.31721/1.6) / 1.00671^1.7 = 9.6440e-16 A,
# times exp(0.62/(1.6 x 25.865 mV)) - 1 over 100 nA gives 0.030954
test ise-share-hand {the non-ideal base current of the fixture card carries 3.0954% of IE} -body {
    set card [sourb::mismatch::card $pnp_models $pnp_global test_pnp $pnp_variables]
    format %.5f [sourb::mismatch::ise_share $card 1e-7 0.62 300.15]
} -result 0.03095

# The fixture card at -40 C, IB/IE 0.1 and an ISE share of 0.02. Joint: sqrt(2) x 1.002 x
# 20.091 mV x 2e-3 x (1 + 4 ln(233.15/298.15)) = 0.9305 uV for IS and sqrt(2) x 1.002 x
# 20.091 mV x 0.02 x 0.1 = 56.940 uV for beta. Separate: sqrt(2) x 40.263 uV x
# sqrt(1 + (4 ln(233.15/298.15))^2) = 79.871 uV for IS and 56.940 uV x sqrt(0.08^2 + 0.02^2)
# / 0.1 = 46.954 uV for beta
test expected-hand {the expected pair sigmas of each variant, joint and separate draws} -body {
    set card [sourb::mismatch::card $pnp_models $pnp_global test_pnp $pnp_variables]
    lmap draws {joint separate} {
        lmap variant {is bf both} {
            format %.4f [expr {1e6 * [sourb::mismatch::pnp_expected $variant $card $draws 0.1 0.02 233.15]}]
        }
    }
} -result {{0.9305 56.9405 56.9481} {79.8707 46.9543 92.6501}}

test expected-share-past-ratio {an ISE share above IB/IE fails} -body {
    set card [sourb::mismatch::card $pnp_models $pnp_global test_pnp $pnp_variables]
    failure {sourb::mismatch::pnp_expected bf $card separate 0.1 0.11 233.15}
} -result "the ISE share 0.11 of IE is not from 0 up to IB/IE 0.1"

test expected-unknown-draws {draws other than joint and separate fail} -body {
    set card [sourb::mismatch::card $pnp_models $pnp_global test_pnp $pnp_variables]
    failure {sourb::mismatch::pnp_expected bf $card shared 0.1 0.02 233.15}
} -result "PNP draws 'shared' are not joint or separate"

# PNP settings and decks
set pnp_kit [dict replace $test_kit mismatch [dict merge [dict get $test_kit mismatch] [dict create pnp [dict create \
    model test_pnp subcircuit $pnp_models global $pnp_global variables $pnp_variables draws separate \
    currents {7.5e-7 9.4e-8} temperatures {-40 27 125}]]]]

foreach {name key value message} {
    pnp-settings-no-draws draws "" "the PNP mismatch section of kit sky130 has no draws"
    pnp-settings-bad-draws draws shared "the PNP mismatch draws of kit sky130 are 'shared', not joint or separate"
    pnp-settings-negative-current currents {7.5e-7 -9.4e-8} "PNP mismatch current '-9.4e-8' of kit sky130 is not a positive number"
    pnp-settings-below-zero-kelvin temperatures {-40 -300} "PNP mismatch temperature '-300' C of kit sky130 is not above 0 K"
    pnp-settings-no-variable variables {is mm_is} "the PNP mismatch variables of kit sky130 name no bf variable"
} {
    test $name "a PNP section with a bad $key fails" -body {
        set bad $pnp_kit
        if {$value eq ""} {
            dict unset bad mismatch pnp $key
        } else {
            dict set bad mismatch pnp $key $value
        }
        failure {sourb::mismatch::pnp_runs $bad}
    } -result $message
}

test pnp-runs {18 PNP runs follow the four device runs, seeds 11 to 28} -body {
    set runs [sourb::mismatch::pnp_runs $pnp_kit]
    list [llength $runs] [dict get [lindex $runs 0] seed] [dict get [lindex $runs end] seed] \
        [dict get [lindex $runs 0] folder] [dict get [lindex $runs end] folder]
} -result {18 11 28 mismatch/test_pnp_i750n_tm40_both mismatch/test_pnp_i94n_t125_bf}

test pnp-deck {each variant zeroes the other draw's constant after the library lines} -body {
    set card [sourb::mismatch::pnp_card $kit]
    set runs [lrange [sourb::mismatch::pnp_runs $kit] 0 2]
    lmap run $runs {
        set lines [split [sourb::mismatch::pnp_deck $kit $run $card] \n]
        set library [lsearch -all -regexp $lines {^\.include }]
        set zeroed [lsearch -all -inline -regexp $lines {^\.param sw_mm_}]
        set place [lsearch -regexp $lines {^\.param sw_mm_}]
        list [dict get $run variant] [lmap line $zeroed {regsub {^\.param sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_} $line ""}] \
            [expr {$place < 0 || $place > [lindex $library end]}] \
            [llength [lsearch -all -regexp $lines {^x[ab]_\d+ 0 base e[ab]_\d+ sky130_fd_pr__pnp_05v5_W3p40L3p40$}]] \
            [llength [lsearch -all -regexp $lines {^print a_\d+ b_\d+$}]] [expr {[lsearch -exact $lines ".temp -40"] > 0}] \
            [lsearch -inline -regexp $lines {^\.option seed=}] [lsearch -inline -regexp $lines {^let ratio}]
    }
} -result {{both {} 1 400 200 1 {.option seed=1311} {let ratio = i(vbase) / (400 * 7.5e-7)}} {is {{bf = 0}} 1 400 200 1 {.option seed=1312} {let ratio = i(vbase) / (400 * 7.5e-7)}} {bf {{is = 0}} 1 400 200 1 {.option seed=1313} {let ratio = i(vbase) / (400 * 7.5e-7)}}}

# Write the output of every PNP run at factor times the expected sigma, IB/IE 0.08 and a VBE
# of 0.62 V at 27 C falling by 1.9 mV/K
proc fill_pnp {kit base {factors {}}} {
    set card [sourb::mismatch::pnp_card $kit]
    set draws [dict get $kit mismatch pnp draws]
    foreach run [sourb::mismatch::pnp_runs $kit] {
        dict with run {}
        set temp [sourb::model::kelvin $celsius]
        set vbe [expr {0.62 - 1.9e-3 * ($celsius - 27)}]
        set share [sourb::mismatch::ise_share $card $current $vbe $temp]
        set expected [sourb::mismatch::pnp_expected $variant $card $draws 0.08 $share $temp]
        set key [format %g,%s,%s $current $celsius $variant]
        set factor [expr {[dict exists $factors $key] ? [dict get $factors $key] : 1.0}]
        set lines [list "Circuit: * test" "No. of Data Rows : 1"]
        set pair 0
        foreach difference [differences $samples [expr {$factor * $expected}]] {
            incr pair
            lappend lines [format "a_%d = %.12e" $pair [expr {$vbe + $difference / 2}]] \
                [format "b_%d = %.12e" $pair [expr {$vbe - $difference / 2}]]
        }
        lappend lines "ratio = 8.0e-02" "ngspice-45 done"
        file mkdir [file join $base $folder]
        sourb::write [file join $base $folder output.txt] [join $lines \n]\n
    }
}

test pnp-reduce-hand {PNP runs at their expected sigma pass with a ratio of 1 and fill the entry} -body {
    set base [file join $work pnp]
    fill_pnp $pnp_kit $base
    set result [sourb::mismatch::pnp_reduce $pnp_kit $base]
    set entry [dict get $result entry]
    set columns [dict get $entry check_columns]
    list [dict get $result failing] [llength [dict get $entry check]] \
        [lsort -unique [lmap row [dict get $entry check] {format %.4f [lindex $row [lsearch $columns ratio]]}]] \
        [dict get $entry draws] [format %.6g [dict get $entry sigma_is]] [format %.6g [dict get $entry sigma_bf]] \
        [dict get $entry tnom_c]
} -result {{} 18 1.0000 separate 0.002 0.02 25.0}

# Stated against measured: bound 3 / sqrt(398) = 0.15038 on the log, on the IS run at 750 nA
# and -40 C and the beta run at 94 nA and 125 C
foreach {name key ln verdict} {
    pnp-inside-high 7.5e-07,-40,is 0.1500 pass pnp-past-high 7.5e-07,-40,is 0.1510 fail
    pnp-inside-low 7.5e-07,-40,is -0.1500 pass pnp-past-low 7.5e-07,-40,is -0.1510 fail
    pnp-beta-inside-high 9.4e-08,125,bf 0.1500 pass pnp-beta-past-high 9.4e-08,125,bf 0.1510 fail
    pnp-beta-inside-low 9.4e-08,125,bf -0.1500 pass pnp-beta-past-low 9.4e-08,125,bf -0.1510 fail
} {
    test $name "a PNP run at exp([format %+.4f $ln]) times its expected sigma [expr {$verdict eq "pass" ? "passes" : "fails"}]" -body {
        set base [file join $work $name]
        fill_pnp $pnp_kit $base [list $key [expr {exp($ln)}]]
        set failing [dict get [sourb::mismatch::pnp_reduce $pnp_kit $base] failing]
        if {![llength $failing]} {
            return pass
        }
        lassign [split $key ,] current celsius variant
        list fail [llength $failing] [string match "pnp at $current A, $celsius C, $variant: measured sigma is *" [lindex $failing 0]]
    } -result [expr {$verdict eq "pass" ? "pass" : {fail 1 1}}]
}

test pnp-joint-misses {runs filled at the separate draws' sigma fail when judged as joint draws} -body {
    set base [file join $work pnp_joint]
    fill_pnp $pnp_kit $base
    set joint $pnp_kit
    dict set joint mismatch pnp draws joint
    set failing [dict get [sourb::mismatch::pnp_reduce $joint $base] failing]
    expr {[llength $failing] > 0}
} -result 1

test pnp-missing-run {a PNP run that did not print fails, naming it} -body {
    set base [file join $work pnp_missing]
    fill_pnp $pnp_kit $base
    file delete [file join $base mismatch test_pnp_i94n_t27_is output.txt]
    failure {sourb::mismatch::pnp_reduce $pnp_kit $base}
} -match glob -result "pnp at 9.4e-08 A, 27 C, is: *output.txt*"

test pnp-no-ratio {a PNP run without IB/IE fails} -body {
    set base [file join $work pnp_no_ratio]
    fill_pnp $pnp_kit $base
    set file [file join $base mismatch test_pnp_i750n_t27_bf output.txt]
    sourb::write $file [string map {"ratio = " "ratios = "} [sourb::text $file run]]
    failure {sourb::mismatch::pnp_reduce $pnp_kit $base}
} -match glob -result "pnp at 7.5e-07 A, 27 C, bf: *no value for 'ratio'*"

test pnp-negative-ratio {a PNP run whose IB/IE is negative fails} -body {
    set base [file join $work pnp_negative]
    fill_pnp $pnp_kit $base
    set file [file join $base mismatch test_pnp_i750n_t27_bf output.txt]
    sourb::write $file [string map {"ratio = 8" "ratio = -8"} [sourb::text $file run]]
    failure {sourb::mismatch::pnp_reduce $pnp_kit $base}
} -result "pnp at 7.5e-07 A, 27 C, bf: IB/IE -8.0e-02 is not between 0 and 1"

test pnp-reduce-entries {the PNP entry follows the device entries, which stay as they were} -body {
    set plain [file join $work entries_plain]
    set with [file join $work entries_pnp]
    fill $test_kit $plain
    fill $test_kit $with
    fill_pnp $pnp_kit $with
    sourb::mismatch::reduce $test_kit $plain "test line"
    sourb::mismatch::reduce $pnp_kit $with "test line"
    set before [split [string trim [sourb::text [file join $plain mismatch.tcl] result]] \n]
    set after [split [string trim [sourb::text [file join $with mismatch.tcl] result]] \n]
    set mismatch {}
    eval [join [lrange $after 1 end] \n]
    list [expr {[lrange $after 0 [llength $before]-1] eq $before}] [llength $after] [llength $before] [dict keys $mismatch]
} -result {1 8 6 {nfet res pnp}}

# Two short ngspice runs of 20 pairs at 750 nA and -40 C
test ngspice-pnp-override {zeroing both global constants after the library leaves every pair within 1 nV} -body {
    set short [dict replace $kit mismatch [dict merge [dict get $kit mismatch] [dict create samples 20]]]
    set card [sourb::mismatch::pnp_card $short]
    set runs [lrange [sourb::mismatch::pnp_runs $short] 0 1]
    set base [file join $work ngspice_pnp]
    set both [sourb::mismatch::pnp_deck $short [lindex $runs 0] $card]
    set none [string map [list ".option seed" ".param [dict get $card variables is parameter] = 0\n.option seed"] \
        [sourb::mismatch::pnp_deck $short [lindex $runs 1] $card]]
    foreach folder {both none} deck [list $both $none] {
        sourb::spice::prepare [file join $base $folder] $deck [sourb::kit::init $short]
    }
    sourb::spice::batch $base {both none} override
    set read_both [sourb::mismatch::pairs [file join $base both] q 20]
    set read_none [sourb::mismatch::pairs [file join $base none] q 20]
    set largest [tcl::mathfunc::max {*}[lmap difference [dict get $read_none differences] {expr {abs($difference)}}]]
    list [expr {[sourb::mismatch::sigma [dict get $read_both differences]] > 20e-6}] [expr {$largest < 1e-9}] \
        [expr {[dict get $read_both ratio] > 0.05 && [dict get $read_both ratio] < 0.2}]
} -result {1 1 1}

# The kit's draws separate rest on this
test ngspice-redraw {a subcircuit .param that holds AGAUSS draws again at each use} -body {
    set lines {"* SOURB AGAUSS use test" ".option seed=5" ".subckt pair a b" ".param draw = {AGAUSS(0,1.0,1)}"
        "r1 a 0 {1000*(1+0.1*draw)}" "r2 b 0 {1000*(1+0.1*draw)}" ".ends" "x1 a b pair"
        "i1 0 a dc 1m" "i2 0 b dc 1m" ".control" "op" "let first = v(a)" "let second = v(b)"
        "print first second" "quit" ".endc" ".end"}
    set values [sourb::spice::run [file join $work redraw] [join $lines \n]\n {first second} [sourb::kit::init $kit]]
    expr {abs([dict get $values first] - [dict get $values second]) > 1e-6}
} -result 1

cleanupTests
