# Core netlist, trim switches and capacitor units

source [file join [file dirname [info script]] common.tcl]

set kit [sourb::kit::load sky130]
set work [makeDirectory work]
set size [sourb::netlist::sizing $kit]
set instances [dict get $size instances]

# Return the lines of a text that start with a prefix
proc lines_of {text prefix} {
    lsearch -all -inline [split $text \n] $prefix*
}

# Writer
test netlist-ports "the block's subcircuit line names vdd, vss, vref and the five trim pins" -body {
    set text [sourb::netlist::bandgap $kit $size test]
    lindex [lines_of $text .subckt] 0
} -result {.subckt bandgap vdd vss vref trim4 trim3 trim2 trim1 trim0}

test netlist-resistor-units "every resistor is its sized count of repeated unit instances, none with m=" -body {
    set text [sourb::netlist::bandgap $kit $size test]
    set counts [dict get $size counts]
    set result {}
    foreach {name key} {R1A r1 R1B r1 R4A r4 R4B r4 RPTAT ptat ROUT rout RFIX fixed} {
        set found [llength [lines_of $text X${name}_]]
        puts "  $name: $found units, sized [dict get $counts $key]"
        lappend result [expr {$found == [dict get $counts $key]}]
    }
    lappend result [llength [lsearch -all -regexp [split $text \n] {\sm=}]]
} -result {1 1 1 1 1 1 1 0}

test netlist-shunts-binary "the shunt of bit k holds twice the units of bit k + 1, the top bit the sized msb" -body {
    set text [sourb::netlist::bandgap $kit $size test]
    set counts [dict get $size counts]
    set units {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend units [llength [lines_of $text XRSH${bit}_]]
    }
    puts "  shunt units, bit 4 to bit 0: $units, msb [dict get $counts msb]"
    list [expr {[lindex $units 0] == [dict get $counts msb]}] \
        [expr {[lindex $units 1] == 2 * [lindex $units 0] && [lindex $units 4] == 16 * [lindex $units 0]}]
} -result {1 1}

test netlist-switch-wiring "each switch lies between its shunt and the Q2 emitters, gated by its own trim pin" -body {
    set text [sourb::netlist::bandgap $kit $size test]
    lmap line [lines_of $text XMSW] {lrange $line 0 4}
} -result {{XMSW0 s0 trim0 e2 vss} {XMSW1 s1 trim1 e2 vss} {XMSW2 s2 trim2 e2 vss} {XMSW3 s3 trim3 e2 vss} {XMSW4 s4 trim4 e2 vss}}

test netlist-cascode-bulk "every PMOS cascode and folded cascode has its bulk on its own source" -body {
    set text [sourb::netlist::bandgap $kit $size test]
    set list {}
    foreach line [concat [lines_of $text XMC] [lines_of $text XMF]] {
        lassign $line name drain gate source bulk
        lappend list [expr {$bulk eq $source}]
    }
    set list
} -result {1 1 1 1 1 1 1}

test netlist-stack "a stack of four units runs from the drain down through three inner nets" -body {
    set entry {device pfet_01v8 w 8 fingers 2 stack 4 unit 15}
    lmap line [sourb::netlist::mos $kit MX {d g s b} $entry] {lrange $line 0 5}
} -result {{XMX_1 d g mx_1 b sky130_fd_pr__pfet_01v8} {XMX_2 mx_1 g mx_2 b sky130_fd_pr__pfet_01v8} {XMX_3 mx_2 g mx_3 b sky130_fd_pr__pfet_01v8} {XMX_4 mx_3 g s b sky130_fd_pr__pfet_01v8}}

test netlist-diffusion "three fingers of 2 um share two drains and two sources of 0.29 um" -body {
    set line [lindex [sourb::netlist::mos $kit MX {d g s b} {device nfet_01v8 w 6 fingers 3 stack 1 unit 1}] 0]
    lrange $line 6 end
} -result {w=6 l=1 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16}

test netlist-garbled-fingers "a device of 2.5 fingers fails" -body {
    failure {sourb::netlist::mos $kit MX {d g s b} {device nfet_01v8 w 6 fingers 2.5 stack 1 unit 1}}
} -result {instance MX has 2.5 fingers and a stack of 1, not whole numbers}

test netlist-missing-instance "a sizing without MI2 fails naming it" -body {
    set broken $size
    dict unset broken instances MI2
    failure {sourb::netlist::bandgap $kit $broken test}
} -result {the sizing has no size for instance MI2}

test netlist-unwired-instance "an instance that the block does not wire fails" -body {
    set broken $size
    dict set broken instances MX9 [dict get $instances MI1]
    failure {sourb::netlist::bandgap $kit $broken test}
} -result {the sizing holds instance MX9, which the block does not wire}

test netlist-missing-sizing "the netlist step fails without a sizing file" -setup {
    set saved $sourb::build
    set sourb::build [file join $work empty]
} -body {
    failure {sourb::netlist::sizing $kit}
} -cleanup {
    set sourb::build $saved
} -match glob -result {sizing file * is missing: run bin/sourb size sky130}

test netlist-nokit "a kit named nokit fails" -body {
    failure {sourb::kit::load nokit}
} -match glob -result {unknown kit 'nokit'*}

# Bench
test netlist-tempco-codes "the tempco bench tries both ends, then the 30 other codes, and sweeps 35 temperatures from 27 C up to 125 C and down to -40 C, each after a reset" -body {
    set text [sourb::netlist::tempco $kit $size test]
    set lines [split $text \n]
    set codes [lmap index [lsearch -all -regexp $lines {^ *foreach code }] {lrange [string trim [lindex $lines $index]] 2 end}]
    set halves {}
    foreach index [lsearch -all -regexp $lines {^ *foreach celsius }] {
        set line [string trim [lindex $lines $index]]
        set body [lrange $lines $index+1 [lsearch -start $index -regexp $lines {^ *rusage totiter$}]]
        lappend halves [list [lrange $line 2 end] [expr {[lsearch -regexp $body {^ *reset$}] >= 0}]]
    }
    lassign $halves up down
    puts "  codes [lindex $codes 0], then [llength [lindex $codes 1]]; up [lindex $up 0]; down [lindex $down 0]"
    list [lindex $codes 0] [llength [lindex $codes 1]] [lindex $up 0 0] [lindex $up 0 end] [llength [lindex $up 0]] \
        [lindex $down 0 0] [lindex $down 0 end] [llength [lindex $down 0]] [lindex $up 1] [lindex $down 1] \
        [llength [lines_of $text "alterparam link = 1"]]
} -result {{0 31} 30 32 125 20 22 -40 14 1 1 1}

test netlist-tempco-nets "the bench starts the 22 named nets of the block, six from the sizing's prediction" -body {
    set nets [sourb::netlist::nets 5]
    set text [sourb::netlist::tempco $kit $size test]
    list [llength $nets] $nets [llength [regexp -all -inline -line {^rset_\w+ xdut\.\w+ set_\w+ \{link\}$} $text]]
} -result {22 {a b cbias d1 d2 d3 d4 d5 e2 e3 f1 f2 gate nbias nmir pbias s0 s1 s2 s3 s4 tail} 16}

test netlist-grid "the sweep runs from 27 C in 5 K steps, with shorter last steps to -40 and 125 C" -body {
    sourb::netlist::grid -40 125 27 5
} -result {-40 -38 -33 -28 -23 -18 -13 -8 -3 2 7 12 17 22 27 32 37 42 47 52 57 62 67 72 77 82 87 92 97 102 107 112 117 122 125}

test netlist-grid-even "a span that the steps meet takes no shorter step" -body {
    sourb::netlist::grid -40 125 25 5
} -result {-40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125}

foreach {label first last trim step} {below -40 125 -40 5 above -40 125 125 5 step -40 125 27 0} {
    test netlist-grid-$label "a sweep from -40 to 125 C that starts at $trim C in steps of $step K fails" -body {
        failure {sourb::netlist::grid $first $last $trim $step}
    } -result "the sweep from $first to $last C cannot start at $trim C in steps of $step K"
}

foreach {label temps va} {short {-40} {0.8} unequal {-40 0 125} {0.8 0.7}} {
    test netlist-nodes-$label "a node table with temperatures {$temps} and V(A) {$va} fails" -body {
        set broken $size
        dict set broken nodes temps $temps
        dict set broken nodes va $va
        failure {sourb::netlist::tempco $kit $broken test}
    } -result "the sizing's node table holds [llength $temps] temperatures and [llength $va] values of V(A), not one V(A) for each of two or more temperatures"
}

test netlist-tangent-off-grid "a tangent point that is not a temperature of the sweep fails" -body {
    set broken $kit
    dict set broken netlist tangent {20 32}
    failure {sourb::netlist::tempco $broken $size test}
} -match glob -result {the tangent point 20 C is not a temperature of the sweep -40, -38, *}

# Sizing parts
test netlist-switch-share "every switch is sized to half the 0.5% limit of its shunt at ss_cold_lowv" -body {
    set result {}
    dict for {bit entry} [dict get $size switches bits] {
        puts [format "  bit %d: W %.2f um, Ron %.2f kOhm, %.3f%% of its shunt" $bit [dict get $entry w] \
            [expr {1e-3 * [dict get $entry ron]}] [expr {100 * [dict get $entry share]}]]
        lappend result [expr {[dict get $entry share] <= 0.0025 + 1e-9 && [dict get $entry share] > 0.0020}]
    }
    set result
} -result {1 1 1 1 1}

test netlist-switch-vsb-past "a switch source above the voltage of the stated body shift fails" -body {
    set switch [dict get $kit size switch]
    failure {sourb::size::switch_resistance {} $switch ss_cold_lowv 1.62 0.81}
} -result {the switch source sits at 0.810 V at ss_cold_lowv, above the 0.80 V at which the body shift is stated}

test netlist-switch-no-drive "a switch with no gate drive left after the body shift fails" -body {
    set switch [dict merge [dict get $kit size switch] {vsb 2.0}]
    failure {sourb::size::switch_resistance {} $switch ss_cold_lowv 1.0 0.9}
} -result {the switch has no gate drive at ss_cold_lowv (-0.055 V after the body shift)}

test netlist-capacitor-units "31.88 pF in units of 20 x 20 um at 2 fF/um2 rounds to 40 units, and none is drawn for 0 F" -body {
    set settings {capacitor {device sky130_fd_pr__cap_mim_m3_1 density 2e-3 unit {20 20}}}
    set list [sourb::size::capacitors $settings {capacitance 31.88e-12 balance 0.0}]
    list [dict get $list gate count] [dict get $list balance count]
} -result {40 0}

test netlist-capacitor-no-unit "a capacitor entry without a unit fails" -body {
    failure {sourb::size::capacitors {capacitor {device x density 2e-3}} {capacitance 1e-12 balance 0}}
} -result {the capacitor entry of the sizing input has no unit}

# The unmatched copies against ngspice: MP4 must carry the mirror's current and MP5 a
# quarter of it at the mirror's VGS, which a copy drawn in other fingers misses by 5 to 9%
test netlist-copies-ngspice "MP4 and MP5 carry 1 and 1/4 of MP1's current within 3% in an ngspice operating point" -body {
    set tt [sourb::kit::named $kit tt]
    set vgs [dict get $instances MP1 vgs]
    set lines [list "* SOURB mirror copies at the mirror's VGS" {*}[sourb::kit::models $kit $tt] ".temp 27" \
        "vdd vdd 0 1.8" [format "vg g 0 %.6f" [expr {1.8 - $vgs}]]]
    foreach name {MP1 MP4 MP5} {
        set node [string tolower $name]
        lappend lines "v$node vdd d$node 0.32"
        lappend lines {*}[sourb::netlist::mos $kit $name [list d$node g vdd vdd] [dict get $instances $name]]
    }
    lappend lines ".control" "op" "let spare = i(vmp4) / i(vmp1)" "let reference = i(vmp5) / i(vmp1)" \
        "print spare reference" ".endc" ".end"
    set values [sourb::spice::run [file join $work copies] [join $lines \n]\n {spare reference} [sourb::kit::init $kit]]
    puts [format "  MP4/MP1 %.4f, MP5/MP1 %.4f at VGS %.4f V and VDS 0.32 V" [dict get $values spare] \
        [dict get $values reference] $vgs]
    list [expr {abs([dict get $values spare] - 1) < 0.03}] [expr {abs([dict get $values reference] / 0.25 - 1) < 0.03}]
} -result {1 1}

cleanupTests
