# Trim switch check

source [file join [file dirname [info script]] common.tcl]

set limits {ron 0.005 leakage 5e-4}
set units {0 112 4 7}
set corners {tt ss_cold ff_hot}

# Return figures of the three corners for bits 0 and 4, the lesser trim unit 250 kOhm, so
# that bit 4's shunt is 1.75 MOhm (Ron limit 8750 Ohm) and the off current limit is 500 pA,
# with one corner's figure replaced when asked
proc figures {{corner ""} {name ""} {value ""}} {
    set figures [dict create]
    foreach each $::corners {
        dict set figures $each {ib 1e-6 unit_continuous 300e3 unit_binned 250e3 ron_0 40e3 ioff_0 2e-12 ron_4 2e3 ioff_4 20e-12}
    }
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
    set verdict [sourb::switch::verdict $figures $corners $::units $::limits]
    puts "switch: worst {[dict get $verdict worst]}, failing {[join [dict get $verdict failing] {; }]}"
    return $verdict
}

# Judge figures just inside and just past each limit
test switch-ron-inside "Ron 8749 Ohm of bit 4 at ss_cold, 0.49994% of its shunt, meets the limit" -body {
    set verdict [judge [figures ss_cold ron_4 8749]]
    list [dict get $verdict failing] [lindex [dict get $verdict worst 4 ron] 0]
} -result {{} ss_cold}

test switch-ron-past "Ron 8751 Ohm of bit 4 at ss_cold, 0.50006% of its shunt, fails naming the bit and corner" -body {
    dict get [judge [figures ss_cold ron_4 8751]] failing
} -result {{bit 4: Ron/shunt 0.5001% at ss_cold, at or past the limit of 0.5%}}

test switch-leakage-inside "an off current of 499 pA at ff_hot, 0.0499% of ib, meets the limit" -body {
    set verdict [judge [figures ff_hot ioff_4 499e-12]]
    list [dict get $verdict failing] [lindex [dict get $verdict worst 4 leakage] 0]
} -result {{} ff_hot}

test switch-leakage-past "an off current of 501 pA at ff_hot, 0.0501% of ib, fails naming the bit and corner" -body {
    dict get [judge [figures ff_hot ioff_4 501e-12]] failing
} -result {{bit 4: off current/ib 0.0501% at ff_hot, at or past the limit of 0.05%}}

test switch-leakage-inside-negative "an off current of -499 pA, sourced into node B, meets the limit" -body {
    dict get [judge [figures ff_hot ioff_4 -499e-12]] failing
} -result {}

test switch-leakage-past-negative "an off current of -501 pA, sourced into node B, fails as well" -body {
    dict get [judge [figures ff_hot ioff_4 -501e-12]] failing
} -result {{bit 4: off current/ib 0.0501% at ff_hot, at or past the limit of 0.05%}}

# Pick the worst corner from unequal figures in both orders
foreach {label first second} {rising 3000 5000 falling 5000 3000} {
    test switch-worst-ron-$label "Ron of bit 4 $first Ohm at tt and $second Ohm at ff_hot give the greater share as the worst" -body {
        set figures [figures tt ron_4 $first]
        dict set figures ff_hot ron_4 $second
        lassign [dict get [judge $figures] worst 4 ron] corner share
        list $corner [format %.4f [expr {100 * $share}]]
    } -result [list [expr {$first > $second ? "tt" : "ff_hot"}] [format %.4f [expr {100 * max($first, $second) / 1.75e6}]]]
}

foreach {label first second} {rising 30e-12 70e-12 falling 70e-12 30e-12} {
    test switch-worst-leakage-$label "off currents of bit 0 of $first A at tt and $second A at ss_cold give the greater share as the worst" -body {
        set figures [figures tt ioff_0 $first]
        dict set figures ss_cold ioff_0 $second
        lassign [dict get [judge $figures] worst 0 leakage] corner share
        list $corner [format %.6f [expr {100 * $share}]]
    } -result [list [expr {$first > $second ? "tt" : "ss_cold"}] [format %.6f [expr {100 * max($first, $second) / 1e-6}]]]
}

foreach {label continuous binned} {binned-less 300e3 250e3 continuous-less 250e3 300e3} {
    test switch-shunt-$label "trim units of $continuous Ohm continuous and $binned Ohm micro-binned give bit 4 a shunt of 7 x 250 kOhm" -body {
        set figures [figures tt unit_continuous $continuous]
        dict set figures tt unit_binned $binned
        set entry [dict get [judge $figures] table tt 4]
        list [dict get $entry shunt] [format %.4f [expr {100 * [dict get $entry ron_share]}]]
    } -result {1750000.0 0.1143}
}

test switch-dictionary-order "figures listed in the other order give the same worst corners" -body {
    set figures [figures ss_cold ron_4 4000]
    dict set figures ff_hot ioff_4 90e-12
    set reversed [dict create]
    foreach corner [lreverse [dict keys $figures]] {
        dict set reversed $corner [dict get $figures $corner]
    }
    expr {[dict get [judge $figures] worst] eq [dict get [judge $reversed] worst]}
} -result 1

# Fail on missing and garbled input
test switch-missing-corner "figures without ff_hot fail naming the corner" -body {
    dict get [judge [dict remove [figures] ff_hot]] failing
} -result {{corner ff_hot has no figures}}

test switch-extra-corner "figures of a corner that the specification lacks fail" -body {
    set figures [figures]
    dict set figures sf_hot [dict get $figures tt]
    dict get [judge $figures] failing
} -result {{corner sf_hot is not a corner of the specification}}

test switch-no-corner "an empty list of expected corners fails" -body {
    dict get [judge {} {}] failing
} -result {{no corner is expected}}

foreach name {ioff_4 ron_0 unit_binned ib} {
    test switch-missing-$name "a corner without $name fails" -body {
        set figures [figures]
        dict set figures ss_cold [dict remove [dict get $figures ss_cold] $name]
        dict get [judge $figures] failing
    } -result [list "corner ss_cold has no $name"]
}

foreach {label text} {garbled 4.1e4x nan nan empty {}} {
    test switch-$label-figure "ron_0 '$text' at tt fails" -body {
        dict get [judge [figures tt ron_0 $text]] failing
    } -result [list "corner tt has ron_0 '$text', which is not a number"]
}

test switch-negative-ron "a negative Ron, a drain current of the wrong sign, fails" -body {
    dict get [judge [figures tt ron_4 -2e3]] failing
} -result {{corner tt has ron_4 -2e3, which is not positive}}

# Read the printouts of run folders
set runs [makeDirectory runs]

test switch-missing-printout "a run folder without its ngspice printout fails naming the corner" -body {
    file mkdir [file join $runs tt]
    set collected [sourb::switch::collect $runs {tt} {0 4} {tt 1e-6}]
    list [dict get $collected figures] [dict get $collected failing]
} -match glob -result {{} {{corner tt: ngspice output file */runs/tt/output.txt is missing}}}

test switch-short-printout "a printout that stops before the off currents fails naming the figure" -body {
    set collected [sourb::switch::collect [file join $cases switch] {short} {0 4} {short 1e-6}]
    dict get $collected failing
} -match glob -result {{corner short: ngspice printed no value for 'ioff_0' in */short/output.txt}}

test switch-full-printout "a whole printout gives every figure with the corner's branch current" -body {
    set collected [sourb::switch::collect [file join $cases switch] {whole} {0 4} {whole 1.25e-6}]
    list [dict get $collected failing] [dict get $collected figures whole]
} -result {{} {unit_continuous 3.3890e+05 unit_binned 2.7500e+05 ron_0 4.1009e+04 ron_4 1.7672e+03 ioff_0 7.8911e-13 ioff_4 7.8915e-13 ib 1.25e-6}}

# Write the deck of one corner
set kit [sourb::kit::load sky130]
set size [sourb::netlist::sizing $kit]
set instances [dict get $size instances]
set unit [dict get $kit size units trim]

test switch-nodes "the switch source sits at V(B) less the PTAT drop iq2/gp" -body {
    set nodes [sourb::switch::nodes {solution {vb 0.8 iq2 1e-6 gp 2e-5 ib 1.1e-6 va 0.79} vdd 1.62}]
    list [format %.4f [dict get $nodes source]] [dict get $nodes vb] [dict get $nodes ib] [dict get $nodes vdd]
} -result {0.7500 0.8 1.1e-6 1.62}

test switch-deck-instances "the deck holds the drawn MSW0 to MSW4 as the block draws them, with their own w, l and nf" -body {
    puts "switch: writing the deck of ss_cold_lowv"
    set deck [split [sourb::switch::deck $kit [sourb::kit::named $kit ss_cold_lowv] {vb 0.79 source 0.75} $instances $unit 0.01 test] \n]
    set block [split [sourb::netlist::bandgap $kit $size test] \n]
    set result {}
    foreach bit {0 1 2 3 4} {
        set line [lsearch -inline -glob $deck "XMSW$bit *"]
        set entry [dict get $instances MSW$bit]
        regexp {w=(\S+) l=(\S+) nf=(\S+)} $line -> width length fingers
        lappend result [expr {$line eq [lsearch -inline -glob $block "XMSW$bit *"]}] \
            [expr {$width == [dict get $entry w] && $length == [dict get $entry l] && $fingers == [dict get $entry fingers]}]
    }
    list $result [llength [lsearch -all -glob $deck XMSW*]]
} -result {{1 1 1 1 1 1 1 1 1 1} 5}

test switch-deck-states "the deck sets the on state with the drain 10 mV above V(e2), then the off state with the drain at V(B) and the gate at 0" -body {
    set deck [split [sourb::switch::deck $kit [sourb::kit::named $kit ss_cold_lowv] {vb 0.79 source 0.75} $instances $unit 0.01 test] \n]
    set first [lsearch -exact $deck op]
    set second [lsearch -exact -start [expr {$first + 1}] $deck op]
    list [lindex $deck 0] [lsearch -inline -glob $deck .temp*] [lsearch -inline -glob $deck ".param vdd=*"] \
        [lsearch -inline -glob $deck "ve2 *"] [lsearch -inline -glob $deck "vvss *"] \
        [lsearch -inline -glob $deck "vs4 *"] [lsearch -inline -glob $deck "vtrim4 *"] \
        [lsearch -inline -glob $deck "let ron_4 *"] \
        [lrange [lsearch -all -inline -glob [lrange $deck $first $second] "alter *4 *"] 0 end] \
        [lsearch -inline -glob [lrange $deck $second end] "let ioff_4 *"]
} -result {{* SOURB trim switch check at ss_cold_lowv, generated by test; do not edit} {.temp -40} {.param vdd=1.62} {ve2 e2 0 dc 0.750000} {vvss vss 0 dc 0} {vs4 s4 0 dc 0.760000} {vtrim4 trim4 0 dc {vdd}} {let ron_4 = 0.01 / -i(vs4)} {{alter vtrim4 dc = 0} {alter vs4 dc = 0.790000}} {let ioff_4 = -i(vs4)}}

test switch-deck-units "the deck holds one continuous and one micro-binned trim unit between V(B) and V(e2), after the r+c files of the corner" -body {
    set deck [split [sourb::switch::deck $kit [sourb::kit::named $kit ff_hot_lowv] {vb 0.48 source 0.41} $instances $unit 0.01 test] \n]
    set base [lsearch -glob $deck {*sky130_fd_pr__res_xhigh_po__base.model.spice*}]
    set last [lindex [lsearch -all -glob $deck {*combined/*}] end]
    list [expr {$base > $last}] [llength [lsearch -all -glob $deck {*res_low__cap_low*}]] \
        [lsearch -all -inline -glob $deck XUNIT*] [lsearch -all -inline -glob $deck "v* b? 0 dc *"] \
        [lsearch -all -inline -glob $deck "let unit_*"]
} -result {1 4 {{XUNITC bc e2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=40} {XUNITB bm e2 vss sky130_fd_pr__res_xhigh_po__base w=0.35 l=40}} {{vcontinuous bc 0 dc 0.480000} {vbinned bm 0 dc 0.480000}} {{let unit_continuous = 0.070000 / -i(vcontinuous)} {let unit_binned = 0.070000 / -i(vbinned)}}}

test switch-deck-no-switch "a sizing without trim switches fails" -body {
    failure {sourb::switch::deck $kit [sourb::kit::named $kit tt] {vb 0.79 source 0.75} [dict remove $instances MSW0 MSW1 MSW2 MSW3 MSW4] $unit 0.01 test}
} -result {the sizing holds no trim switch MSW0 to MSW4}

test switch-deck-garbled-node "a garbled node voltage fails" -body {
    failure {sourb::switch::deck $kit [sourb::kit::named $kit tt] {vb 0.79x source 0.75} $instances $unit 0.01 test}
} -result {the switch check at tt has vb '0.79x', which is not a number}

# Run ngspice on the drawn switches at the nodes that the sizing saved
set check [dict get $size switch_check]

test switch-ron-table "Ron of bit 0 at ss_cold_lowv in ngspice lies within 25% of the sizing's figure from the gm/ID tables" -body {
    set corner ss_cold_lowv
    set deck [sourb::switch::deck $kit [sourb::kit::named $kit $corner] [dict get $check nodes $corner] $instances $unit \
        [dict get $check on_vds] tests/switch.test]
    puts "switch: running ngspice at $corner"
    set values [sourb::spice::run [file join $runs ron] $deck [sourb::switch::names {0 1 2 3 4}] [sourb::kit::init $kit]]
    set table [dict get $size switches bits 0 ron]
    set ratio [expr {[dict get $values ron_0] / $table}]
    puts [format "switch: bit 0 Ron %.0f Ohm in ngspice, %.0f Ohm from the tables, ratio %.3f" [dict get $values ron_0] $table $ratio]
    expr {abs($ratio - 1) <= 0.25}
} -result 1

test switch-ron-gds "Ron of bit 0 at ss_cold_lowv lies within 15% of 1/gds of the same switch read by a second ngspice run at a drop of 1 mV" -body {
    set corner ss_cold_lowv
    set nodes [dict get $check nodes $corner]
    set deck [sourb::switch::deck $kit [sourb::kit::named $kit $corner] $nodes $instances $unit \
        [dict get $check on_vds] tests/switch.test]
    puts "switch: running the check's deck at $corner"
    set values [sourb::spice::run [file join $runs gds] $deck [sourb::switch::names {0 1 2 3 4}] [sourb::kit::init $kit]]

    # Read the output conductance of MSW0 alone, on, 1 mV across it
    set source [dict get $nodes source]
    set lines [list "* SOURB switch test, MSW0 on at $corner, its gds at a drop of 1 mV"]
    lappend lines {*}[sourb::bench::header $kit [sourb::kit::named $kit $corner]]
    lappend lines [format "vdrain s0 0 dc %.6f" [expr {$source + 0.001}]] [format "vsource e2 0 dc %.6f" $source] \
        "vgate trim0 0 dc {vdd}"
    lappend lines {*}[sourb::netlist::mos $kit MSW0 {s0 trim0 e2 0} [dict get $instances MSW0]]
    lappend lines ".control" "set noaskquit" "op" "let conductance = @m.xmsw0.msky130_fd_pr__nfet_01v8\[gds\]" \
        "print conductance" "quit" ".endc" ".end"
    puts "switch: running MSW0 alone at $corner"
    set gds [dict get [sourb::spice::run [file join $runs conductance] [join $lines \n]\n conductance [sourb::kit::init $kit]] conductance]
    set ratio [expr {[dict get $values ron_0] * $gds}]
    puts [format "switch: bit 0 Ron %.0f Ohm from the check, 1/gds %.0f Ohm, ratio %.3f" [dict get $values ron_0] [expr {1 / $gds}] $ratio]
    expr {abs($ratio - 1) <= 0.15}
} -result 1

test switch-leakage-terminals "the off current of bit 4 at ff_hot_lowv, read at the drain, equals within 2% the sum of its source, bulk and gate currents, so the deck reads the switch's own drain" -body {
    set corner ff_hot_lowv
    set nodes [dict get $check nodes $corner]
    set deck [sourb::switch::deck $kit [sourb::kit::named $kit $corner] $nodes $instances $unit \
        [dict get $check on_vds] tests/switch.test]
    puts "switch: running the check's deck at $corner"
    set values [sourb::spice::run [file join $runs leakage] $deck [sourb::switch::names {0 1 2 3 4}] [sourb::kit::init $kit]]

    # Read the same switch through zero-volt sources in series with its gate, source and bulk
    set lines [list "* SOURB switch test, MSW4 off at $corner with its source, bulk and gate currents"]
    lappend lines {*}[sourb::bench::header $kit [sourb::kit::named $kit $corner]]
    lappend lines [format "vdrain d 0 dc %.6f" [dict get $nodes vb]] [format "vsource e2 0 dc %.6f" [dict get $nodes source]] \
        "vgate g 0 dc 0" "vsense_source e2 source_sense 0" "vsense_bulk 0 bulk_sense 0" "vsense_gate g gate_sense 0"
    lappend lines {*}[sourb::netlist::mos $kit MSW4 {d gate_sense source_sense bulk_sense} [dict get $instances MSW4]]
    lappend lines ".control" "set noaskquit" "op" "let drawn = -(i(vsense_source) + i(vsense_bulk) + i(vsense_gate))" \
        "print drawn" "quit" ".endc" ".end"
    puts "switch: running MSW4 alone at $corner"
    set other [dict get [sourb::spice::run [file join $runs route] [join $lines \n]\n drawn [sourb::kit::init $kit]] drawn]
    set ioff [dict get $values ioff_4]
    puts [format "switch: %.4g A from the drain, %.4g A from the other terminals" $ioff $other]
    list [expr {$ioff > 0}] [expr {abs($ioff / $other - 1) <= 0.02}]
} -result {1 1}

# Split the off current into gmin and the device's own leakage
foreach corner {ff_hot_lowv tt} {
    test switch-leakage-gmin-$corner "the off current of bit 4 at $corner falls, at gmin 1e-15 S, by (1e-12 - 1e-15) S x V(B) within 1%, the gmin that ngspice puts across the drain junction" -body {
        set nodes [dict get $check nodes $corner]
        set deck [sourb::switch::deck $kit [sourb::kit::named $kit $corner] $nodes $instances $unit \
            [dict get $check on_vds] tests/switch.test]
        set values {}
        foreach gmin {1e-12 1e-15} {
            puts "switch: running the check's deck at $corner with gmin $gmin S"
            set lines [split $deck \n]
            set index [lsearch -exact $lines .control]
            set copy [join [linsert $lines $index ".options gmin=$gmin"] \n]
            dict set values $gmin [dict get [sourb::spice::run [file join $runs gmin_$corner$gmin] $copy \
                [sourb::switch::names {0 1 2 3 4}] [sourb::kit::init $kit]] ioff_4]
        }
        set drop [expr {[dict get $values 1e-12] - [dict get $values 1e-15]}]
        set hand [expr {(1e-12 - 1e-15) * [dict get $nodes vb]}]
        puts [format "switch: bit 4 at %s, off current %.4f pA at gmin 1e-12 S and %.4f pA at 1e-15 S; gmin takes %.4f pA (%.1f%%), hand %.4f pA at V(B) %.4f V" \
            $corner [expr {1e12 * [dict get $values 1e-12]}] [expr {1e12 * [dict get $values 1e-15]}] [expr {1e12 * $drop}] \
            [expr {100 * $drop / [dict get $values 1e-12]}] [expr {1e12 * $hand}] [dict get $nodes vb]]
        expr {abs($drop / $hand - 1) <= 0.01}
    } -result 1
}

removeDirectory runs
cleanupTests
