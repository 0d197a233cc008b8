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

removeDirectory unit
cleanupTests
