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
test netlist-tempco-codes "the tempco bench tries both ends, then 32 codes, and sweeps 34 temperatures in four segments" -body {
    set text [sourb::netlist::tempco $kit $size test]
    set searches [lmap line [lines_of $text "foreach code"] {lrange $line 2 end}]
    set ends [lindex $searches 0]
    set codes [lindex [lines_of [string map {"\n  " "\n"} $text] "foreach code"] 1]
    set sweeps [lines_of $text "foreach celsius"]
    set temps {}
    foreach line $sweeps {
        if {[llength $line] > 4} {
            lappend temps {*}[lrange $line 2 end]
        }
    }
    puts "  ends $ends, then [expr {[llength $codes] - 2}] codes, [llength $temps] temperatures from [lindex $temps 0] to [lindex $temps end]"
    list $ends [expr {[llength $codes] - 2}] [llength $temps] [lindex $temps 0] [lindex $temps end] \
        [llength [lines_of $text "alterparam start_a"]]
} -result {{0 31} 32 34 -40 125 4}

test netlist-segments-short "a node table shorter than the segments fails" -body {
    failure {sourb::netlist::segments {temps {-40 0} va {0.8 0.7}} 4}
} -result {the sizing's node table holds 2 temperatures and 2 values of V(A), too few for 4 segments}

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
