# Mismatch sensitivity runs

source [file join [file dirname [info script]] common.tcl]
package require struct::list

set block [sourb::text [file join $cases sensitivity block.spice] "sensitivity case"]
set kit [sourb::kit::load sky130]
set codes {18 19}
set runs [makeDirectory runs]

# Return the lines that a copy removed from the original and the lines that it added, from
# the longest common run of lines, and print them
proc changes {original copy} {
    set before [split [string trimright $original \n] \n]
    set after [split [string trimright $copy \n] \n]
    lassign [struct::list longestCommonSubsequence $before $after] kept_before kept_after
    set removed [lmap index [struct::list iota [llength $before]] {
        expr {$index in $kept_before ? [continue] : [lindex $before $index]}
    }]
    set added [lmap index [struct::list iota [llength $after]] {
        expr {$index in $kept_after ? [continue] : [lindex $after $index]}
    }]
    foreach line $removed {puts "  - $line"}
    foreach line $added {puts "  + $line"}
    return [list $removed $added]
}

# Return the two lines before the .ends of a copy
proc closing {copy} {
    set lines [split [string trimright $copy \n] \n]
    return [lrange $lines end-2 end-1]
}

# Read a canned printout of tests/cases/sensitivity as the runner reads a run folder
proc printout {name} {
    set file [file join $::cases sensitivity $name.out]
    return [sourb::spice::parse [sourb::text $file "sensitivity case"] {vref_* void} $file]
}

# Format trimmed figures for comparison with a hand figure
proc shown {figures} {
    list [format %.4f [dict get $figures code]] [lmap {celsius value} [dict get $figures vref] {format %.7f $value}] \
        [format %.4f [dict get $figures slope_ppm]] [format %.7f [dict get $figures intercept_v]]
}

# Copies
test sensitivity-copy-gate "a gate move puts XMI1's gate on a new net, one volt source above the old net" -body {
    set copy [sourb::sensitivity::copy $block {kind gate instances XMI1 value 0.112e-3}]
    list [changes $block $copy] [closing $copy]
} -result [list [list {{XMI1 f1 b tail vss sky130_fd_pr__nfet_01v8_lvt w=620 l=7.75 nf=124}} \
    {{XMI1 f1 b_move tail vss sky130_fd_pr__nfet_01v8_lvt w=620 l=7.75 nf=124} {vmove_b b_move b dc 0.112e-3}}] \
    {{XMI2 f2 a tail vss sky130_fd_pr__nfet_01v8_lvt w=620 l=7.75 nf=124} {vmove_b b_move b dc 0.112e-3}}]

test sensitivity-copy-gate-stack "the units of a stack share one new gate net and one source" -body {
    set copy [sourb::sensitivity::copy $block {kind gate instances XMP2_* value -1e-3}]
    lindex [changes $block $copy] 1
} -result {{XMP2_1 d2 gate_move mp2_1 vdd sky130_fd_pr__pfet_01v8 w=48 l=16.1 nf=10 ad=6.96 as=8.352 pd=50.9 ps=61.08} {XMP2_2 mp2_1 gate_move vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=16.1 nf=10 ad=6.96 as=8.352 pd=50.9 ps=61.08} {vmove_gate gate_move gate dc -1e-3}}

test sensitivity-copy-gate-pair "a move of both inputs gives each old gate net its own source" -body {
    set copy [sourb::sensitivity::copy $block {kind gate instances {XMI1 XMI2} value 1e-4}]
    closing $copy
} -result {{vmove_b b_move b dc 1e-4} {vmove_a a_move a dc 1e-4}}

test sensitivity-copy-width "a width move scales w= of every unit by 1.001 and keeps the diffusion" -body {
    changes $block [sourb::sensitivity::copy $block {kind width instances XMP2_* value 0.001}]
} -result {{{XMP2_1 d2 gate mp2_1 vdd sky130_fd_pr__pfet_01v8 w=48 l=16.1 nf=10 ad=6.96 as=8.352 pd=50.9 ps=61.08} {XMP2_2 mp2_1 gate vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=16.1 nf=10 ad=6.96 as=8.352 pd=50.9 ps=61.08}} {{XMP2_1 d2 gate mp2_1 vdd sky130_fd_pr__pfet_01v8 w=48.048 l=16.1 nf=10 ad=6.96 as=8.352 pd=50.9 ps=61.08} {XMP2_2 mp2_1 gate vdd vdd sky130_fd_pr__pfet_01v8 w=48.048 l=16.1 nf=10 ad=6.96 as=8.352 pd=50.9 ps=61.08}}}

test sensitivity-copy-series "a series move puts 950.9 Ohm between net b and the first unit of R1B" -body {
    set copy [sourb::sensitivity::copy $block {kind series instances XR1B_1 terminal b value 950.9}]
    list [changes $block $copy] [lindex [closing $copy] end]
} -result {{{{XR1B_1 b r1b_1 vss sky130_fd_pr__res_xhigh_po w=2.85 l=10}} {{XR1B_1 b_xr1b_1 r1b_1 vss sky130_fd_pr__res_xhigh_po w=2.85 l=10} {rmove_xr1b_1 b b_xr1b_1 950.9}}} {rmove_xr1b_1 b b_xr1b_1 950.9}}

test sensitivity-copy-emitter "an emitter move puts Q1's port behind a unity E source driven by a B source of temper" -body {
    set copy [sourb::sensitivity::copy $block {kind emitter instances XQ terminal a value {-2e-6*(temper+273.15)}}]
    list [changes $block $copy] [closing $copy]
} -result {{{{XQ a e2 e3 vss pnp_array}} {{XQ a_xq e2 e3 vss pnp_array} {bmove_xq move_xq 0 v = {-2e-6*(temper+273.15)}} {emove_xq a a_xq move_xq 0 1}}} {{bmove_xq move_xq 0 v = {-2e-6*(temper+273.15)}} {emove_xq a a_xq move_xq 0 1}}}

test sensitivity-copy-unknown "a kind that is not known fails" -body {
    failure {sourb::sensitivity::copy $block {kind length instances XMI1 value 0.01}}
} -result {move kind 'length' is not one of gate, width, series, emitter}

test sensitivity-copy-unmatched "a pattern that matches no instance fails, also beside one that does" -body {
    list [failure {sourb::sensitivity::copy $block {kind gate instances XMI3 value 1e-4}}] \
        [failure {sourb::sensitivity::copy $block {kind width instances {XMP2_* XMP1_*} value 0.001}}]
} -result {{no instance of the netlist matches 'XMI3'} {no instance of the netlist matches 'XMP1_*'}}

test sensitivity-copy-series-two "a series move that matches two units fails" -body {
    failure {sourb::sensitivity::copy $block {kind series instances XR1B_* terminal r1b_1 value 950.9}}
} -result {the series move matches 2 instances (XR1B_1, XR1B_2), not one}

test sensitivity-copy-terminal "a series move at a net that the instance does not reach fails" -body {
    failure {sourb::sensitivity::copy $block {kind series instances XR1B_2 terminal b value 950.9}}
} -result {instance XR1B_2 has 0 terminals on net b, not one}

test sensitivity-copy-gate-resistor "a gate move on a resistor fails" -body {
    failure {sourb::sensitivity::copy $block {kind gate instances XR1B_1 value 1e-4}}
} -match glob -result {netlist line 5 is no MOS instance *}

test sensitivity-copy-emitter-mos "an emitter move on a MOS instance fails" -body {
    failure {sourb::sensitivity::copy $block {kind emitter instances XMI2 terminal a value 1e-6}}
} -result {the emitter move names instance XMI2 of sky130_fd_pr__nfet_01v8_lvt, not of pnp_array}

test sensitivity-copy-garbled "a width move of x fails" -body {
    failure {sourb::sensitivity::copy $block {kind width instances XMI1 value x}}
} -result {the width move's value 'x' is not a number}

# The added elements in ngspice
test sensitivity-copy-senses "ngspice reads the new gate 1 mV above the old one, and the core's node 27 mV above the array port at 27 C" -body {
    set cells [sourb::text [file join $cases sensitivity polarity.spice] "sensitivity case"]
    set cells [sourb::sensitivity::copy $cells {kind gate instances XM1 value 1e-3}]
    set cells [sourb::sensitivity::copy $cells {kind emitter instances XQ terminal a value {1e-3*temper}}]
    set deck [join [list "* sensitivity senses" [string trimright $cells \n] "xdut a g 0 block" "ia 0 a dc 1m" "ig 0 g dc 1m" \
        ".temp 27" ".control" "op" "let gate_mv = 1e3 * (v(xdut.g_move) - v(g))" "let emitter_mv = 1e3 * (v(a) - v(xdut.a_xq))" \
        "print gate_mv emitter_mv" ".endc" ".end"] \n]
    set values [sourb::spice::run [file join $runs senses] $deck {gate_mv emitter_mv}]
    puts "sensitivity: gate $values"
    list [format %.4f [dict get $values gate_mv]] [format %.4f [dict get $values emitter_mv]]
} -result {1.0000 27.0000}

# Exact trim
test sensitivity-trim-hand "codes 18 and 19 trim at code 18.25 to 0.6015, 0.6 and 0.5975 V, -40.4040 ppm/K and 0.6071003 V at 0 K" -body {
    shown [sourb::sensitivity::trimmed [printout unmoved] {18 19} 0.6]
} -result {18.2500 {0.6015000 0.6000000 0.5975000} -40.4040 0.6071003}

test sensitivity-trim-order "the codes in the other order give the same trim" -body {
    shown [sourb::sensitivity::trimmed [printout unmoved] {19 18} 0.6]
} -result {18.2500 {0.6015000 0.6000000 0.5975000} -40.4040 0.6071003}

test sensitivity-trim-shift "0.1 mV less at 125 C at both codes gives -1.0101 ppm/K and 124.37 uV more at 0 K" -body {
    set before [sourb::sensitivity::trimmed [printout unmoved] {18 19} 0.6]
    set after [sourb::sensitivity::trimmed [printout shift] {18 19} 0.6]
    list [format %.4f [expr {[dict get $after slope_ppm] - [dict get $before slope_ppm]}]] \
        [format %.2f [expr {1e6 * ([dict get $after intercept_v] - [dict get $before intercept_v])}]]
} -result {-1.0101 124.37}

test sensitivity-trim-missing "a run without Vref at 125 C of code 19 fails" -body {
    failure {sourb::sensitivity::trimmed [printout missing] {18 19} 0.6}
} -result {the run printed no vref_19_125}

test sensitivity-trim-garbled "a garbled Vref fails" -body {
    failure {sourb::sensitivity::trimmed [dict replace [printout unmoved] vref_18_27 0.59.98] {18 19} 0.6}
} -result {the run printed vref_18_27 = '0.59.98', which is not a number}

test sensitivity-trim-void "a void run fails, and so does a run without its void count" -body {
    list [failure {sourb::sensitivity::trimmed [printout void] {18 19} 0.6}] \
        [failure {sourb::sensitivity::trimmed [dict remove [printout unmoved] void] {18 19} 0.6}] \
        [failure {sourb::sensitivity::trimmed [dict replace [printout unmoved] void nan] {18 19} 0.6}]
} -result {{the run is void: its void count, the points that failed or left the band about the nominal output, is 1} {the run printed no void count} {the run's void count 'nan' is not a number}}

test sensitivity-trim-far "a nominal output more than one code step outside the two codes fails, one step inside holds" -body {
    list [failure {sourb::sensitivity::trimmed [printout unmoved] {18 19} 0.59885}] \
        [format %.4f [dict get [sourb::sensitivity::trimmed [printout unmoved] {18 19} 0.59905] code]]
} -result {{the nominal output lies at -1.19 of the way from code 18 to code 19, more than their span outside them} 17.0625}

test sensitivity-trim-codes "one code twice fails" -body {
    failure {sourb::sensitivity::trimmed [printout unmoved] {18 18} 0.6}
} -result {the trim codes '18 18' are not two different codes}

test sensitivity-trim-flat "two codes of the same output fail" -body {
    failure {sourb::sensitivity::trimmed [dict replace [printout unmoved] vref_19_27 5.9980000000e-01] {18 19} 0.6}
} -result {codes 18 and 19 give the same output at 27 C}

# Deck
set size [sourb::netlist::sizing $kit]
set deck [sourb::sensitivity::deck $kit $size $block $codes]

test sensitivity-deck-prints "the deck prints Vref at -40, 27 and 125 C of each code and the count of void points" -body {
    lsearch -all -inline [split $deck \n] print*
} -result {{print vref_18_m40} {print vref_18_27} {print vref_18_125} {print vref_19_m40} {print vref_19_27} {print vref_19_125} {print void}}

test sensitivity-deck-walk "each code walks from 27 C to 125 C and to -40 C in steps of 20 K" -body {
    lsearch -all -inline [split $deck \n] {foreach celsius *}
} -result {{foreach celsius 47 67 87 107 125} {foreach celsius 7 -13 -33 -40} {foreach celsius 47 67 87 107 125} {foreach celsius 7 -13 -33 -40}}

test sensitivity-deck-start "each code starts at 27 C from the predicted start with the other nets free, and walks with them held" -body {
    set lines [split $deck \n]
    list [llength [lsearch -all $lines {alterparam link = 1e15}]] [llength [lsearch -all $lines {alterparam link = 1}]] \
        [lsearch -inline $lines {alterparam ns_gate = *}] [llength [lsearch -all $lines {alterparam trim4 = 1}]]
} -result {2 2 {alterparam ns_gate = {vdd-1.2614}} 2}

test sensitivity-deck-setup "the lines between the title and the control section end with the tempco bench's set-up" -body {
    set bench [split [sourb::netlist::tempco $kit $size test] \n]
    set setup [lrange $bench 1 [expr {[lsearch -exact $bench .control] - 1}]]
    set lines [split $deck \n]
    set stop [lsearch -exact $lines .control]
    expr {[lrange $lines [expr {$stop - [llength $setup]}] [expr {$stop - 1}]] eq $setup}
} -result 1

test sensitivity-deck-array "the deck writes the kit's PNP array ahead of the netlist, and no second one when the netlist has its own" -body {
    set own [sourb::text [file join $cases study array.spice] "study case"]$block
    list [llength [lsearch -all [split $deck \n] {.subckt pnp_array *}]] \
        [llength [lsearch -all [split [sourb::sensitivity::deck $kit $size $own $codes] \n] {.subckt pnp_array *}]]
} -result {1 1}

test sensitivity-deck-codes "codes that are not two different codes of 0 to 31 fail" -body {
    lmap list {{18 18} 18 {31 32} {x 1}} {failure {sourb::sensitivity::deck $kit $size $block $list}}
} -result {{the trim codes '18 18' are not two different codes of 0 to 31} {the trim codes '18' are not two different codes of 0 to 31} {the trim codes '31 32' are not two different codes of 0 to 31} {the trim codes 'x 1' are not two different codes of 0 to 31}}

# Runner, with a fake ngspice that prints a canned output for each run folder
proc run_fake {moves folder} {
    set saved [expr {[info exists ::env(SOURB_NGSPICE)] ? [list $::env(SOURB_NGSPICE)] : {}}]
    set ::env(SOURB_NGSPICE) [file join $::cases sensitivity run.sh]
    try {
        sourb::sensitivity::run $::kit $::size $::block $::codes $moves [file join $::runs $folder]
    } finally {
        if {[llength $saved]} {
            set ::env(SOURB_NGSPICE) [lindex $saved 0]
        } else {
            unset -nocomplain ::env(SOURB_NGSPICE)
        }
    }
}

test sensitivity-run-changes "the runner trims every run and takes each move's change from the unmoved run" -body {
    puts "sensitivity: running two canned decks"
    set result [run_fake {shift {kind width instances XMP2_* value 0.001}} canned]
    list [format %.4f [dict get $result unmoved slope_ppm]] [format %.4f [dict get $result moves shift slope_change_ppm]] \
        [format %.2f [expr {1e6 * [dict get $result moves shift intercept_change_v]}]]
} -result {-40.4040 -1.0101 124.37}

test sensitivity-run-copy "the runner writes each move's copy beside its deck, under a generated line" -body {
    run_fake {shift {kind width instances XMP2_* value 0.001}} canned
    set copy [sourb::text [file join $runs canned shift bandgap.spice] "copy"]
    set deck [sourb::text [file join $runs canned shift deck.sp] "deck"]
    list [lindex [split $copy \n] 0] [expr {[string first [join [lrange [split $copy \n] 1 end] \n] $deck] >= 0}] \
        [lsort [glob -tails -directory [file join $runs canned] *]]
} -result {{* Generated by sourb::sensitivity::run, bandgap with move shift; do not edit} 1 {sensitivity.joblog sensitivity.jobs shift unmoved}}

test sensitivity-run-void "a void run fails naming its move" -body {
    failure {run_fake {void {kind width instances XMP2_* value 0.3}} void}
} -match glob -result {run void in */void/void: the run is void: its void count, the points that failed or left the band about the nominal output, is 1}

test sensitivity-run-fails "a run that exits with an error fails the list" -body {
    failure {run_fake {shift {kind width instances XMP2_* value 0.001} crash {kind gate instances XMI1 value 1e-4}} crash}
} -match glob -result {1 of 3 ngspice jobs in */crash/sensitivity.jobs failed: */crash/crash/deck.sp (exit 1, signal 0)}

test sensitivity-run-name "a move named unmoved fails" -body {
    failure {run_fake {unmoved {kind width instances XMP2_* value 0.001}} named}
} -result {move name 'unmoved' is not a plain word other than unmoved}

# Runner on the built netlist in ngspice
test sensitivity-run-ngspice "a move of no width on the built netlist trims between codes 17 and 19 and changes nothing" -body {
    set netlist [sourb::text [file join $sourb::build sky130 cells bandgap.spice] "netlist (run bin/sourb netlist sky130)"]
    puts "sensitivity: running the unmoved deck and a move of no width in ngspice"
    set result [sourb::sensitivity::run $kit $size $netlist $codes {still {kind width instances XMP2_* value 0}} \
        [file join $runs ngspice]]
    set unmoved [dict get $result unmoved]
    set still [dict get $result moves still]
    puts [format "sensitivity: code %.3f, slope %.3f ppm/K, intercept %.6f V" [dict get $unmoved code] \
        [dict get $unmoved slope_ppm] [dict get $unmoved intercept_v]]
    list [expr {[dict get $unmoved code] > 17 && [dict get $unmoved code] < 19}] \
        [dict get $still slope_change_ppm] [dict get $still intercept_change_v]
} -result {1 0.0 0.0}

cleanupTests
