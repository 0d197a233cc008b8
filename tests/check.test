# Tempco check

source [file join [file dirname [info script]] common.tcl]

set limits {tc {tc_ppm 50} accuracy {vref_error_pct 0.25}}
set corners {tt ss_cold ff_hot}

# Return figures of the three corners, each {tc_ppm vref_error_pct}, with one corner's
# figure replaced when asked
proc figures {{corner ""} {name ""} {value ""}} {
    set figures [dict create \
        tt {trim_code 16 vref_v 0.6001 vref_error_pct 0.02 tc_ppm 12.0 intercept_v 1.19} \
        ss_cold {trim_code 17 vref_v 0.5998 vref_error_pct 0.03 tc_ppm 21.0 intercept_v 1.20} \
        ff_hot {trim_code 15 vref_v 0.6002 vref_error_pct 0.04 tc_ppm 18.0 intercept_v 1.18}]
    if {$corner ne ""} {
        dict set figures $corner $name $value
    }
    return $figures
}

# Judge figures and print what the judge found
proc judge {figures {corners default}} {
    if {$corners eq "default"} {
        set corners $::corners
    }
    set verdict [sourb::check::verdict $figures $corners $::limits]
    puts "check: worst {[dict get $verdict worst]}, failing {[join [dict get $verdict failing] {; }]}"
    return $verdict
}

# Judge figures just inside and just past each limit
foreach {row figure inside past} {tc tc_ppm 49.99 50.01 accuracy vref_error_pct 0.2499 0.2501} {
    test check-$row-inside "$figure $inside at ss_cold meets the $row limit" -body {
        set verdict [judge [figures ss_cold $figure $inside]]
        list [dict get $verdict failing] [dict get $verdict worst $row]
    } -result [list {} [list ss_cold $inside]]

    test check-$row-past "$figure $past at ss_cold misses the $row limit and names the corner" -body {
        dict get [judge [figures ss_cold $figure $past]] failing
    } -result [list "$row: worst corner ss_cold with $figure $past, past the limit of [lindex [dict get $limits $row] 1]"]
}

# Pick the worst corner from unequal figures in both orders
foreach {label first second} {rising 12.0 31.0 falling 31.0 12.0} {
    test check-worst-$label "tc_ppm $first at tt and $second at ff_hot give the greater as the worst" -body {
        set figures [figures]
        dict set figures tt tc_ppm $first
        dict set figures ss_cold tc_ppm 5.0
        dict set figures ff_hot tc_ppm $second
        dict get [judge $figures] worst tc
    } -result [expr {$first > $second ? [list tt $first] : [list ff_hot $second]}]
}

test check-worst-dictionary-order {figures listed in the other order give the same worst corner} -body {
    set figures [figures]
    set reversed [dict create]
    foreach corner [lreverse [dict keys $figures]] {
        dict set reversed $corner [dict get $figures $corner]
    }
    list [dict get [judge $figures] worst] [dict get [judge $reversed] worst]
} -result {{tc {ss_cold 21.0} accuracy {ff_hot 0.04}} {tc {ss_cold 21.0} accuracy {ff_hot 0.04}}}

# Fail on missing and garbled input
test check-missing-corner {figures without ff_hot fail naming the corner} -body {
    dict get [judge [dict remove [figures] ff_hot]] failing
} -result {{corner ff_hot has no figures}}

test check-missing-figure {a corner without tc_ppm fails} -body {
    set figures [figures]
    dict set figures tt [dict remove [dict get $figures tt] tc_ppm]
    dict get [judge $figures] failing
} -result {{corner tt has no tc_ppm}}

foreach {label text} {garbled 1.2.3 nan nan empty {}} {
    test check-$label-figure "vref_error_pct '$text' at ff_hot fails" -body {
        dict get [judge [figures ff_hot vref_error_pct $text]] failing
    } -result [list "corner ff_hot has vref_error_pct '$text', which is not a number"]
}

test check-unknown-corner {figures of a corner that the specification lacks fail} -body {
    set figures [figures]
    dict set figures sf_hot [dict get $figures tt]
    dict get [judge $figures] failing
} -result {{corner sf_hot is not a corner of the specification}}

test check-no-corner {an empty list of expected corners fails} -body {
    dict get [judge {} {}] failing
} -result {{no corner is expected} {no corner has a tc_ppm for tc} {no corner has a vref_error_pct for accuracy}}

# Format the figures of the table
test check-show {a figure keeps its trailing zeros, and a missing or garbled one is shown as it stands} -body {
    puts "check: formatting table figures"
    set values {tc_ppm 10.6 vref_v 1.2.3}
    list [sourb::check::show $values tc_ppm %.2f] [sourb::check::show $values vref_v %.6f] \
        [sourb::check::show $values intercept_v %.4f]
} -result {10.60 1.2.3 -}

# Map the continuous resistor onto the micro-binned one
test check-map {a resistor line is mapped with its nodes, w and l, and every other line is kept} -body {
    puts "check: mapping a sample netlist"
    sourb::check::map [join {
        "* core"
        "XR1A_1 a r1a_1 vss sky130_fd_pr__res_xhigh_po w=2.85 l=10"
        "XSW s0 trim0 e2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5"
        "xr2 b c 0 SKY130_FD_PR__RES_XHIGH_PO L=40 W=0.35"
    } \n]
} -result [join {
    "* core"
    "XR1A_1 a r1a_1 vss sky130_fd_pr__res_xhigh_po__base w=2.85 l=10"
    "XSW s0 trim0 e2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5"
    "xr2 b c 0 sky130_fd_pr__res_xhigh_po__base w=0.35 l=40"
} \n]

foreach {label line} {
    multiplier {XR1 a b vss sky130_fd_pr__res_xhigh_po w=2.85 l=10 m=2}
    expression {XR1 a b vss sky130_fd_pr__res_xhigh_po w=2.85 l={length}}
    two-nodes {XR1 a b sky130_fd_pr__res_xhigh_po w=2.85 l=10}
    no-width {XR1 a b vss sky130_fd_pr__res_xhigh_po l=10 mult=1}
    element {R1 a b vss sky130_fd_pr__res_xhigh_po w=2.85 l=10}
    binned {XR1 a b vss sky130_fd_pr__res_xhigh_po__base w=2.85 l=10}
    other-width {XR1 a b vss sky130_fd_pr__res_xhigh_po_2p85 l=10}
    definition {.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub}
} {
    test check-map-refuse-$label "the line '$line' is refused" -body {
        puts "check: mapping '$line'"
        failure {sourb::check::map "* cell\n$line\n"}
    } -result "netlist line 2 names sky130_fd_pr__res_xhigh_po in a form that cannot be mapped: '$line'"
}

test check-map-continuation {an instance continued on the next line is refused} -body {
    puts "check: mapping an instance with a continuation"
    failure {sourb::check::map "XR1 a b vss sky130_fd_pr__res_xhigh_po w=2.85 l=10\n+ m=2\n"}
} -result {netlist line 1 names sky130_fd_pr__res_xhigh_po and continues on the next line, which cannot be mapped}

test check-map-nothing {a netlist without the resistor fails} -body {
    puts "check: mapping a netlist without the resistor"
    failure {sourb::check::map "* only a comment sky130_fd_pr__res_xhigh_po\nXM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1\n"}
} -result {the netlist holds no sky130_fd_pr__res_xhigh_po instance to map}

# Compose the decks of the SKY130 corners
set kit [sourb::kit::load sky130]

test check-models-high {the ss_cold_lowv corner loads the r+c files of res high and cap high, then the base model} -body {
    puts "check: resistor lines at ss_cold_lowv"
    lmap line [sourb::check::resistor_models $kit [sourb::kit::named $kit ss_cold_lowv]] {
        regsub -all {"[^"]*/} $line {"}
    }
} -result {{.param mc_mm_switch = 0 mc_pr_switch = 0} {.include "res_high__cap_high.spice"} {.include "res_high__cap_high__lin.spice"} {.include "sky130_fd_pr__res_xhigh_po__base.model.spice"}}

test check-models-missing {a res corner without an r+c file of the kit fails} -body {
    puts "check: resistor lines at res high and cap typical"
    set corner [dict merge [sourb::kit::named $kit tt] {res high cap typ}]
    failure {sourb::check::resistor_models $kit $corner}
} -match glob -result {model file */r+c/res_high__cap_typical.spice for corner tt is missing}

test check-deck-order {the base model follows every continuous model file, and no continuous resistor instance is left} -body {
    puts "check: composing the deck of ff_hot_lowv"
    set bench "* SOURB bench\nxdut a 0 cell\n.end\n"
    set cell ".subckt cell a vss\nXR1 a vss vss sky130_fd_pr__res_xhigh_po w=2.85 l=10\n.ends cell"
    set lines [split [sourb::check::deck $kit [sourb::kit::named $kit ff_hot_lowv] $bench [list $cell]] \n]
    set base [lsearch -glob $lines {*sky130_fd_pr__res_xhigh_po__base.model.spice*}]
    set last [lindex [lsearch -all -glob $lines {*combined/*}] end]
    list [lindex $lines 0] [expr {$base > $last}] [lsearch -inline -glob $lines XR1*] [lrange $lines end-2 end] \
        [llength [lsearch -all -glob $lines {*res_low__cap_low*}]]
} -result {{* SOURB bench} 1 {XR1 a vss vss sky130_fd_pr__res_xhigh_po__base w=2.85 l=10} {{xdut a 0 cell} .end {}} 4}

test check-limits {the SKY130 specification bounds tc at 50 ppm/K and accuracy at 0.25 %} -body {
    puts "check: reading the tc and accuracy rows"
    list [sourb::check::limit $kit tc tc_ppm] [sourb::check::limit $kit accuracy vref_error_pct]
} -result {50 0.25}

test check-limit-other-figure {a row that bounds another figure fails} -body {
    puts "check: reading the idd row as a tempco row"
    failure {sourb::check::limit $kit idd tc_ppm}
} -match glob -result {*: the spec row idd does not bound tempco.tc_ppm}

# Simulate one body unit through the mapped instance
set unit_folder [makeDirectory unit]

test check-unit-temperature {one mapped body unit at 27 C and 125 C follows the micro-binned fit within 1%} -body {
    set unit [dict get $kit size units body]
    set fit [sourb::size::load [file join $sourb::build sky130 fit.tcl] fit "fit file"]
    lassign [lmap key {r27 tc1 tc2} {dict get $fit units $unit micro $key}] r27 tc1 tc2
    lassign $unit width length
    set lines [list "* SOURB check test, one res_xhigh_po unit of $width x $length um"]
    lappend lines {*}[sourb::bench::header $kit [sourb::kit::named $kit tt] \
        [sourb::check::resistor_models $kit [sourb::kit::named $kit tt]]]
    lappend lines "vr a 0 dc 0.1" [sourb::check::map "xr a 0 0 sky130_fd_pr__res_xhigh_po w=$width l=$length"]
    lappend lines ".control" "set numdgt=10"
    foreach celsius {27 125} {
        lappend lines "option temp=$celsius" "op" "let resistance_$celsius = -0.1 / i(vr)" "print resistance_$celsius"
    }
    lappend lines "quit" ".endc" ".end"
    puts "check: running ngspice on one mapped unit at 27 C and 125 C"
    set values [sourb::spice::run $unit_folder [join $lines \n]\n resistance_* [sourb::kit::init $kit]]
    set result {}
    foreach celsius {27 125} {
        set delta [expr {$celsius - 27.0}]
        set expected [expr {$r27 * (1 + $tc1 * $delta + $tc2 * $delta * $delta)}]
        set value [dict get $values resistance_$celsius]
        puts [format "check: %d C, %.2f Ohm simulated, %.2f Ohm from the fit" $celsius $value $expected]
        lappend result [expr {abs($value / $expected - 1) <= 0.01}]
    }
    return $result
} -result {1 1}

# Compose the deck of one mismatch sample
set sample_bench "* SOURB bench\n.temp 27\nxdut a 0 cell\n.end\n"
set sample_cell ".subckt cell a vss\nXR1 a b vss sky130_fd_pr__res_xhigh_po w=2.85 l=10\nXR2 b vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=40\nXM1 a a vss vss sky130_fd_pr__nfet_01v8 w=4 l=4\n.ends cell"

# Return the value of the last mismatch switch that a deck sets
proc last_switch {lines} {
    set value -
    foreach line $lines {
        if {[regexp -nocase {^\.param\s.*\ymc_mm_switch\s*=\s*(\S+)} $line -> found]} {
            set value $found
        }
    }
    return $value
}

test check-models-mismatch {the resistor lines of a sample set the mismatch switch on} -body {
    puts "check: resistor lines of a sample at tt"
    lindex [sourb::check::resistor_models $kit [sourb::kit::named $kit tt] 1] 0
} -result {.param mc_mm_switch = 1 mc_pr_switch = 0}

test check-sample-deck {the deck of sample 9 holds its seed once, the switch on to the end and only mapped resistors} -body {
    puts "check: composing the deck of sample 9 at tt"
    set lines [split [sourb::check::deck $kit [sourb::kit::named $kit tt] $sample_bench [list $sample_cell] 9] \n]
    set seed [lsearch -all -regexp $lines {^\.option\s+seed}]
    set base [lsearch -glob $lines {*sky130_fd_pr__res_xhigh_po__base.model.spice*}]
    set temp [lsearch -exact $lines {.temp 27}]
    list [lmap index $seed {lindex $lines $index}] [expr {$base < [lindex $seed 0] && [lindex $seed 0] < $temp}] \
        [lindex $lines 1] [last_switch $lines] [lsearch -all -inline -glob $lines XR*] \
        [llength [lsearch -all -regexp $lines {sky130_fd_pr__res_xhigh_po\s}]]
} -result {{{.option seed=9}} 1 {.param MC_MM_SWITCH=1} 1 {{XR1 a b vss sky130_fd_pr__res_xhigh_po__base w=2.85 l=10} {XR2 b vss vss sky130_fd_pr__res_xhigh_po__base w=0.35 l=40}} 0}

test check-nominal-deck {the deck of a corner has no seed line and leaves the switch off} -body {
    puts "check: composing the deck of tt without a sample"
    set lines [split [sourb::check::deck $kit [sourb::kit::named $kit tt] $sample_bench [list $sample_cell]] \n]
    list [llength [lsearch -all -regexp $lines {^\.option\s+seed}]] [lindex $lines 1] [last_switch $lines]
} -result {0 {.param MC_MM_SWITCH=0} 0}

foreach seed {0 -3 9.5 x} {
    test check-sample-seed-$seed "seed '$seed' is refused" -body {
        puts "check: composing a deck with seed '$seed'"
        failure {sourb::check::deck $kit [sourb::kit::named $kit tt] $sample_bench [list $sample_cell] $seed}
    } -result "seed '$seed' is not a positive whole number"
}

test check-sample-count {the tc_mismatch row of SKY130 asks for 40 samples, and the tc row for none} -body {
    puts "check: reading the sample counts"
    list [sourb::check::sample_count $kit tc_mismatch] [failure {sourb::check::sample_count $kit tc}]
} -match glob -result {40 {*: the spec row tc has no count of two or more samples}}

# Reduce the figures of the samples
proc samples {args} {
    set figures [dict create \
        1 {trim_code 14 tc_ppm 12.0 slope_ppm 10.0 intercept_v 0.600} \
        2 {trim_code 16 tc_ppm 49.99 slope_ppm 14.0 intercept_v 0.602} \
        3 {trim_code 18 tc_ppm 50.01 slope_ppm 18.0 intercept_v 0.607}]
    foreach {sample name value} $args {
        dict set figures $sample $name $value
    }
    return $figures
}

# Return a reduction with its numbers rounded for comparison
proc reduced {figures {samples {1 2 3}}} {
    set result [sourb::check::reduce $figures $samples 50]
    puts "check: reduced to {$result}"
    set rounded {}
    foreach key {slope_ppm intercept_v} {
        lappend rounded [format %.6f [dict get $result $key mean]] [format %.7f [dict get $result $key sigma]]
    }
    return [list {*}$rounded [dict get $result worst] [dict get $result meeting] [dict get $result count]]
}

test check-reduce-hand {slopes 10, 14, 18 and intercepts 0.600, 0.602, 0.607 give the hand figures} -body {
    reduced [samples]
} -result {14.000000 4.0000000 0.603000 0.0036056 {sample 3 tc_ppm 50.01} 2 3}

foreach {label first third} {rising 12.0 50.01 falling 50.01 12.0 equal 50.01 50.01} {
    test check-reduce-worst-$label "tc_ppm $first at sample 1 and $third at sample 3 give the greater, the first of equals" -body {
        dict get [sourb::check::reduce [samples 1 tc_ppm $first 3 tc_ppm $third] {1 2 3} 50] worst
    } -result [expr {$third > $first ? {sample 3 tc_ppm 50.01} : {sample 1 tc_ppm 50.01}}]
}

test check-reduce-limit {49.99 and 50.00 meet 50 ppm/K and 50.01 misses} -body {
    dict get [sourb::check::reduce [samples 1 tc_ppm 50.00] {1 2 3} 50] meeting
} -result 2

foreach {label name text} {garbled slope_ppm 1.2.3 nan intercept_v nan empty tc_ppm {} word trim_code many} {
    test check-reduce-$label "$name '$text' at sample 2 fails the reduction" -body {
        failure {sourb::check::reduce [samples 2 $name $text] {1 2 3} 50}
    } -result "sample 2 has $name '$text', which is not a number"
}

test check-reduce-code {a trim_code that is not whole fails the reduction} -body {
    failure {sourb::check::reduce [samples 3 trim_code 14.5] {1 2 3} 50}
} -result {sample 3 has trim_code '14.5', which is not a code}

test check-reduce-missing-figure {a sample without slope_ppm fails the reduction} -body {
    set figures [samples]
    dict set figures 2 [dict remove [dict get $figures 2] slope_ppm]
    failure {sourb::check::reduce $figures {1 2 3} 50}
} -result {sample 2 has no slope_ppm}

test check-reduce-missing-sample {figures without sample 3 fail the reduction} -body {
    failure {sourb::check::reduce [dict remove [samples] 3] {1 2 3} 50}
} -result {sample 3 has no figures}

test check-reduce-extra-sample {figures of a sample that was not run fail the reduction} -body {
    failure {sourb::check::reduce [samples] {1 2} 50}
} -result {sample 3 is not one of the expected samples}

test check-reduce-one {one sample has no sigma} -body {
    failure {sourb::check::reduce [dict remove [samples] 2 3] {1} 50}
} -result {a sigma needs two samples or more, not 1}

test check-save {the saved figures start with the generated line and read back} -body {
    puts "check: saving the figures of three samples"
    set file [makeFile {} samples.tcl]
    sourb::check::save $file "bin/sourb check tempco sky130 samples" tt [samples] \
        [sourb::check::reduce [samples] {1 2 3} 50]
    set text [sourb::text $file samples]
    set saved [sourb::evaluate $text samples]
    list [lindex [split $text \n] 0] [dict get $saved corner] [dict get $saved meeting] \
        [dict get $saved sample 2]
} -result {{# Generated by `bin/sourb check tempco sky130 samples` (lib/sourb/check.tcl); do not edit} tt 2 {seed 2 trim_code 16 tc_ppm 49.99 slope_ppm 14.0 intercept_v 0.602}}

# Draw the mismatch of one mapped unit
test check-sample-unit {a mapped body unit reads another resistance in sample 9 than at tt, and the same twice} -body {
    set corner [sourb::kit::named $kit tt]
    set readings {}
    foreach {label seed} {nominal {} first 9 second 9} {
        set bench "* SOURB check test, one mapped unit\nvr a 0 dc 0.1\n.control\nop\nlet resistance = -0.1 / i(vr)\nprint resistance\nquit\n.endc\n.end\n"
        set cell "xr a 0 0 sky130_fd_pr__res_xhigh_po w=2.85 l=10"
        puts "check: running ngspice on one mapped unit, $label"
        set deck [sourb::check::deck $kit $corner $bench [list $cell] {*}$seed]
        set values [sourb::spice::run [file join $unit_folder $label] $deck resistance [sourb::kit::init $kit]]
        lappend readings [dict get $values resistance]
    }
    lassign $readings nominal first second
    puts "check: $nominal Ohm at tt, $first and $second Ohm in sample 9"
    list [expr {abs($first / $nominal - 1) > 1e-4}] [expr {$first == $second}]
} -result {1 1}

removeDirectory unit
cleanupTests
