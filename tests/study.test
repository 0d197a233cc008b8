# Trim rotation study

source [file join [file dirname [info script]] common.tcl]

set array [sourb::text [file join $cases study array.spice] "study case"]
set bounds {tc 50 reach 0.01 hand 0.2 rotation 10}

# Return study figures of a block whose trim rotates exactly about 0 K, with one figure
# replaced when asked: clean 0.6 V at 27 C and 12 ppm/K at 125 C, deviated 12 mV higher
# untrimmed, trimmed back to 0.6 V on the clean curve, hand figure 12 mV
proc figures {args} {
    set nominal 0.6
    set clean_hot [expr {0.6 + 12e-6 * 0.6 * 98}]
    set untrimmed_trim 0.612
    set rotation [expr {0.012 * 398.15 / 300.15}]
    set figures [dict create clean_code 16 deviated_code 2 nominal $nominal span 98 celsius 27 \
        clean_trim 0.6 clean_hot $clean_hot untrimmed_trim $untrimmed_trim \
        untrimmed_hot [expr {$clean_hot + $rotation}] trimmed_trim 0.6 trimmed_hot $clean_hot hand 0.012]
    foreach {key value} $args {
        dict set figures $key $value
    }
    return $figures
}

# Judge figures and print what the judge found
proc judge {figures} {
    set verdict [sourb::study::verdict $figures $::bounds]
    puts [format "study: trimmed %.3f ppm/K, rotated %.3f ppm/K, failing {%s}" [dict get $verdict trimmed_tc] \
        [dict get $verdict rotated_tc] [join [dict get $verdict failing] {; }]]
    return $verdict
}

# Return the output at 125 C that gives a TC at 125 C from 0.6 V at 27 C
proc hot {tc} {
    return [expr {0.6 + $tc * 1e-6 * 0.6 * 98}]
}

# Deviated array
test study-array-sources "every active PNP gets a series source and every dummy none" -body {
    set text [sourb::study::array $array 0.02 300 1.02]
    puts $text
    list [llength [regexp -all -inline -line {^b\S+ e1 e1_\S+ v = } $text]] \
        [llength [regexp -all -inline -line {^b\S+ e2 e2_\S+ v = } $text]] \
        [llength [regexp -all -inline -line {^b\S+ e3 e3_\S+ v = } $text]] \
        [llength [regexp -all -inline -line {^xdummy_\d+ vss vss vss } $text]]
} -result {1 3 1 2}

test study-array-senses "Q1 and Q3 rise by 20 mV x T/300 K, each Q2 unit also falls by (kT/q) ln 1.02" -body {
    set text [sourb::study::array $array 0.02 300 1.02]
    list [lindex [regexp -line -inline {^bq1 .*$} $text] 0] [lindex [regexp -line -inline {^bq2_1 .*$} $text] 0]
} -result {{bq1 e1 e1_q1 v = {0.02 * (temper + 273.15) / 300}} {bq2_1 e2 e2_q2_1 v = {0.02 * (temper + 273.15) / 300 - 1.706458389e-06 * (temper + 273.15)}}}

test study-array-garbled "a device line in another form fails naming the line" -body {
    failure {sourb::study::array [string map {{xq3 vss vss e3} {xq3 vss e3}} $array] 0.02 300 1.02}
} -match glob -result {line * of the PNP array is no emitter of e1, e2 or e3*}

test study-array-no-q3 "an array without a device on e3 fails" -body {
    failure {sourb::study::array [regsub -line {^xq3 .*$} $array {}] 0.02 300 1.02}
} -result {the PNP array has no device on emitter e3}

test study-array-ratio "a ratio that is not a positive number fails" -body {
    failure {sourb::study::array $array 0.02 300 x}
} -result {the rotation study's ratio 'x' is not a positive number}

# The deviation in ngspice
test study-array-ngspice "ngspice raises Q1's VBE at 1 uA and 27 C by 20.01 mV, and a Q2 unit's by 20.01 - 0.512 mV" -body {
    set kit [sourb::kit::load sky130]
    set model [dict get $kit pnp model]
    set plain ".subckt pnp_array e1 e2 e3 vss\nxq1 vss vss e1 $model\nxq2_1 vss vss e2 $model\nxq3 vss vss e3 $model\n.ends pnp_array\n"
    set values {}
    foreach {name cell} [list plain $plain deviated [sourb::study::array $plain 0.02 300 1.02]] {
        set deck [join [list "* study deviation, $name" {*}[sourb::kit::models $kit [sourb::kit::named $kit tt]] \
            ".temp 27" [string trimright $cell \n] "xa e1 e2 e3 0 pnp_array" "i1 0 e1 dc 1u" "i2 0 e2 dc 1u" "i3 0 e3 dc 1u" \
            ".control" "op" "let study_e1 = v(e1)" "let study_e2 = v(e2)" "print study_e1 study_e2" "quit" ".endc" ".end"] \n]
        dict set values $name [sourb::spice::run [file join $scratch ngspice $name] $deck {study_*} [sourb::kit::init $kit]]
    }
    file delete -force [file join $scratch ngspice]
    set rise [expr {1e3 * ([dict get $values deviated study_e1] - [dict get $values plain study_e1])}]
    set two [expr {1e3 * ([dict get $values deviated study_e2] - [dict get $values plain study_e2])}]
    puts [format "study: Q1 rises %.4f mV, Q2 %.4f mV" $rise $two]
    list [expr {abs($rise - 20.010) < 0.002}] [expr {abs($two - (20.010 - 0.5122)) < 0.002}]
} -result {1 1}

# Bench set-up
test study-setup "the set-up takes the bench between its title and its control section" -body {
    sourb::study::setup "* title\nvsupply vdd 0 {vdd}\n.control\nop\n.endc\n.end\n"
} -result {{vsupply vdd 0 {vdd}}}

test study-setup-no-control "a bench without a control section fails" -body {
    failure {sourb::study::setup "* title\nvsupply vdd 0 {vdd}\n.end\n"}
} -result {the tempco bench has no title line or no .control section}

test study-search-deck "the search deck starts from V(A), sets every code by alter and retries a point outside the supply" -body {
    set deck [sourb::study::search_deck "study search" {.temp 27} {} {} 5 {27 0.6713} {reltol 1e-6 retry 1e-5}]
    list [regexp -line {^alterparam ns_a = 0.6713\nalterparam ns_b = 0.6713$} $deck] [regexp -line {^foreach code 0 1 2 .* 31$} $deck] \
        [regexp -line {alter vtrim\$&bit dc = } $deck] [regexp {option reltol=1e-5} $deck] \
        [regexp -line {echo "study_code_\$code = \$&value"} $deck]
} -result {1 1 1 1 1}

test study-point-deck "the point deck holds each code by parameter at each temperature" -body {
    set deck [sourb::study::point_deck "study points" {.temp 27} {} {} 5 {18} {27 0.67 125 0.49} {reltol 1e-6 retry 1e-5}]
    list [llength [regexp -all -line -inline {^alterparam trim1 = 1$} $deck]] \
        [llength [regexp -all -line -inline {^alterparam trim4 = 1$} $deck]] \
        [llength [regexp -all -line -inline {^alterparam trim0 = 0$} $deck]] \
        [regexp -line {^alterparam ns_a = 0.4900\nalterparam ns_b = 0.4900$} $deck] [regexp -line {echo "study_18_125 = } $deck]
} -result {2 2 2 1 1}

# Trim choice
foreach {label low high best} {rising 0.5990 0.6008 1 falling 0.6008 0.5990 0} {
    test study-choose-$label "outputs $low and $high V of codes 0 and 1 give code $best, the nearer" -body {
        sourb::study::choose [dict create 0 $low 1 $high 2 0.62] 3 0.6
    } -result $best
}

test study-choose-tie "two codes 1 mV either side of 0.6 V keep the first" -body {
    sourb::study::choose {0 0.599 1 0.601 2 0.62} 3 0.6
} -result 0

test study-choose-missing "a code without an output fails" -body {
    failure {sourb::study::choose {0 0.599 2 0.62} 3 0.6}
} -result {trim code 1 has no output}

test study-choose-garbled "an output that is not a number fails" -body {
    failure {sourb::study::choose {0 0.599 1 nan 2 0.62} 3 0.6}
} -result {trim code 1 has the output 'nan', which is not a number}

test study-choose-extra "an output of a code beyond the trim fails" -body {
    failure {sourb::study::choose {0 0.599 1 0.601 2 0.62 3 0.63} 3 0.6}
} -result {the search holds 4 outputs for 3 trim codes}

# Closed-form figures
test study-tc "2.94 mV from 0.600 V at 27 C to 125 C is 50 ppm/K" -body {
    format %.6f [sourb::study::tc 0.6 0.60294 0.6 98]
} -result 50.000000

test study-hand "A2 0.5 and A1 9 give 0.5 x (20.01 mV + 9 x 0.5122 mV) = 12.310 mV at 27 C" -body {
    format %.3f [expr {1e3 * [sourb::study::hand 9 0.5 0.02 300 1.02 27]}]
} -result 12.310

test study-rotated "a clean 10 ppm/K rotated by +1.8009 mV at 27 C reads 20 ppm/K" -body {
    format %.4f [sourb::study::rotated 10 0.6 [expr {0.6 + 0.6 * 300.15 * 10e-6}] 0.6 27]
} -result 20.0000

# Verdict just inside and just past each bound
test study-verdict-clean "a trim that rotates the curve back about 0 K holds" -body {
    dict get [judge [figures]] failing
} -result {}

foreach {label tc count} {inside 49.9 0 past 50.1 1 negative-inside -49.9 0 negative -50.1 1} {
    test study-verdict-tc-$label "a trimmed TC of $tc ppm/K at 125 C on the rotated curve gives $count failure" -body {
        set verdict [judge [figures clean_hot [hot $tc] trimmed_hot [hot $tc]]]
        list [llength [dict get $verdict failing]] [string match "*past 50 ppm/K*" [dict get $verdict failing]]
    } -result [list $count $count]
}

foreach {label apart count} {inside 9.9 0 past 10.1 1 below-inside -9.9 0 below -10.1 1} {
    test study-verdict-rotation-$label "a trimmed block $apart ppm/K off the rotated clean curve gives $count failure" -body {
        set verdict [judge [figures trimmed_hot [hot [expr {12 + $apart}]]]]
        list [llength [dict get $verdict failing]] [string match "*from the clean curve rotated about 0 K*" [dict get $verdict failing]]
    } -result [list $count $count]
}

foreach {block key} {clean clean_trim deviated trimmed_trim} {
    foreach {label value count} {inside 0.6059 0 past 0.6061 1 inside-low 0.5941 0 past-low 0.5939 1} {
        test study-verdict-reach-$block-$label "the $block block trimmed to $value V gives $count reach failure" -body {
            set verdict [judge [figures $key $value]]
            llength [lsearch -all -glob [dict get $verdict failing] "no trim code brings the $block block within 1%*"]
        } -result $count
    }
}

foreach {label shift count} {inside 0.00961 0 past 0.00959 1 inside-high 0.01439 0 past-high 0.01441 1 sense -0.012 1} {
    test study-verdict-hand-$label "an untrimmed shift of $shift V against the hand figure of 12 mV gives $count failure" -body {
        set verdict [judge [figures untrimmed_trim [expr {0.6 + $shift}]]]
        llength [lsearch -all -glob [dict get $verdict failing] "the untrimmed shift*"]
    } -result $count
}

test study-verdict-missing "figures without the trimmed output at 125 C fail" -body {
    failure {sourb::study::verdict [dict remove [figures] trimmed_hot] $bounds}
} -result {the study has no number for trimmed_hot}

test study-verdict-garbled "a garbled output fails" -body {
    failure {sourb::study::verdict [figures clean_hot 0.6.1] $bounds}
} -result {the study has no number for clean_hot}

# Printout of a run
test study-figures-missing "a run that printed no study line fails" -body {
    set folder [file join $scratch empty]
    file mkdir $folder
    sourb::write [file join $folder output.txt] "Circuit: study\n"
    set message [failure {sourb::spice::figures $folder {study_*}}]
    file delete -force $folder
    set message
} -match glob -result {ngspice printed no value for 'study_\*'*}

cleanupTests
