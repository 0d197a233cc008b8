# Device fit

source [file join [file dirname [info script]] common.tcl]

set sourb::build [makeDirectory build]
set sweep [makeDirectory sweep]

# Read a table of tests/cases/fit
proc table {name} {
    sourb::fit::read_table [file join $::cases fit $name.tab]
}

# Fit a junction table at the m of its name
proc fit {name} {
    regexp {_m([01])} $name -> m
    sourb::fit::junction [table $name] $m
}

# Return 1 when two values differ by no more than a tolerance
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Return a kit that names only its version file
proc version_kit {kind file} {
    dict create name nokit pdk nokit fit [dict create version [list $kind [file join $::cases fit $file]]]
}

# Read a written fit.tcl into a dictionary
proc read_fit {file} {
    apply {{file} {
        source $file
        return $fit
    }} $file
}

# Recover the junction figures
foreach m {0 1} {
    test fit-junction-m$m "the m = $m table gives Vg0 1.150 V within 0.1 mV, eta 4.20 within 0.005 and VBE(27 C) 0.650 V within 0.1 mV" -body {
        set fit [fit vbe_m$m]
        list [dict get $fit m] [near [dict get $fit vg0] 1.150 1e-4] [near [dict get $fit eta] 4.20 0.005] \
            [near [dict get $fit vbe_tr] 0.650 1e-4]
    } -result [list $m 1 1 1]

    test fit-residue-m$m "the clean m = $m table leaves a residue under 1 uV" -body {
        expr {[dict get [fit vbe_m$m] residue] < 1e-6}
    } -result 1
}

test fit-clean-pair {the clean tables pass the judge} -body {
    sourb::fit::judge [list [fit vbe_m0] [fit vbe_m1]]
} -result {}

# Check the eta spread with either sweep the larger
foreach {first second spread} {
    vbe_m0_eta449 vbe_m1 0.29
    vbe_m0 vbe_m1_eta449 0.29
} {
    test fit-spread-$first-$second "an eta spread of $spread between $first and $second passes" -body {
        sourb::fit::judge [list [fit $first] [fit $second]]
    } -result {}
}

foreach {first second} {
    vbe_m0_eta451 vbe_m1
    vbe_m0 vbe_m1_eta451
} {
    test fit-spread-$first-$second "an eta spread of 0.31 between $first and $second fails" -body {
        sourb::fit::judge [list [fit $first] [fit $second]]
    } -result {{eta differs by 0.310 between the sweeps, over 0.30}}
}

# Check the residue limit on either fit
set good {m 0 vg0 1.15 eta 4.2 residue 1e-6}
foreach {residue reasons} {
    0.999e-3 {}
    1.001e-3 {{largest residue at m = 1 is 1.001 mV, over 1.000 mV}}
} {
    test fit-residue-second-$residue "a residue of $residue V on the second fit gives [llength $reasons] reasons" -body {
        sourb::fit::judge [list $good [list m 1 vg0 1.15 eta 4.2 residue $residue]]
    } -result $reasons

    test fit-residue-first-$residue "a residue of $residue V on the first fit gives [llength $reasons] reasons" -body {
        sourb::fit::judge [list [list m 1 vg0 1.15 eta 4.2 residue $residue] $good]
    } -result $reasons
}

test fit-bumped {a point 3 mV high leaves a residue over 1 mV and fails} -body {
    set fit [fit vbe_m0_bumped]
    list [expr {[dict get $fit residue] > 1e-3}] [sourb::fit::judge [list $fit [fit vbe_m1]]]
} -match glob -result {1 {{largest residue at m = 0 is 2.80* mV, over 1.000 mV} *}}

foreach {label fit} {
    missing {m 1 vg0 1.15 eta 4.2}
    nan {m 1 vg0 nan eta 4.2 residue 1e-6}
} {
    test fit-judge-$label "a fit with a $label figure fails" -body {
        failure {sourb::fit::judge [list $good $fit]}
    } -match glob -result {fit figure '*' is missing or not a number in *}
}

test fit-judge-one {one fit alone fails} -body {
    failure {sourb::fit::judge [list $good]}
} -result {two junction fits are needed to compare eta, got 1}

# Reject spoilt tables
test fit-truncated {a sweep without its 125 C point fails} -body {
    failure {fit vbe_m0_truncated}
} -result {VBE sweep at m = 0 holds 33 points, not the 34 from -40 to 125 C in 5 C steps}

foreach {name text} {garbled 0.61.5 nan nan} {
    test fit-table-$name "a table with '$text' fails" -body {
        failure {table vbe_m0_$name}
    } -match glob -result "*vbe_m0_$name.tab:20: '45 $text' is not a pair of numbers"
}

test fit-step {a sweep in 5.5 C steps fails} -body {
    failure {fit vbe_m0_step}
} -result {VBE sweep at m = 0 has -34.5 C where -35 C belongs}

test fit-grid-nan {a nan in a table built in memory fails} -body {
    set points [table vbe_m0]
    lset points 5 1 nan
    failure {sourb::fit::check_grid $points "sweep"}
} -result {sweep holds 'nan', which is not a finite number}

test fit-table-missing {a missing table fails} -body {
    failure {table absent}
} -match glob -result {table */absent.tab is missing}

# Compare with the model card
set nominal {m 0 vg0 1.15 eta 4.2}
foreach {eg xti count} {
    1.1999 4.2 0
    1.2001 4.2 1
    1.1001 4.2 0
    1.0999 4.2 1
    1.15 5.199 0
    1.15 5.201 1
    1.15 3.201 0
    1.15 3.199 1
} {
    test fit-card-$eg-$xti "a card with eg $eg and xti $xti gives $count reasons" -body {
        llength [sourb::fit::card $nominal [list eg $eg xti $xti]]
    } -result $count
}

test fit-card-reason {a card eg 0.0501 V high is named in the reason} -body {
    sourb::fit::card $nominal {eg 1.2001 xti 4.2}
} -result {{vg0 1.1500 at m = 0 is -0.0501 from the card's eg 1.2001, over 0.05}}

foreach {label card} {no-eg {xti 4.2} no-xti {eg 1.15} nan-eg {eg nan xti 4.2}} {
    test fit-card-$label "a card with $label fails" -body {
        failure {sourb::fit::card $nominal $card}
    } -match glob -result {model card value '*' is missing or not a number}
}

# Compare the resistor tc with its card
set resistor_card {tc1 -1470e-6 tc2 2.7e-6}
foreach name {tc1 tc2} {
    foreach {ratio count} {1.19 0 1.21 1 0.81 0 0.79 1} {
        test fit-card-tc-$name-$ratio "$name at $ratio times the card gives $count reasons" -body {
            set fit $resistor_card
            dict set fit $name [expr {$ratio * [dict get $resistor_card $name]}]
            llength [sourb::fit::card_tc $fit $resistor_card]
        } -result $count
    }
}

test fit-card-tc-reason {tc1 at 1.21 times the card is named in the reason} -body {
    sourb::fit::card_tc [list tc1 [expr {1.21 * -1470e-6}] tc2 2.7e-6] $resistor_card
} -result {{tc1 -1779 ppm/K is 1.210 times the card's -1470 ppm/K}}

foreach {label card message} {
    no-tc2 {tc1 -1470e-6} {resistor card value 'tc2' is missing}
    zero-tc1 {tc1 0 tc2 2.7e-6} {resistor card tc1 '0' is not a non-zero number}
    nan-tc2 {tc1 -1470e-6 tc2 nan} {resistor card tc2 'nan' is not a non-zero number}
} {
    test fit-card-tc-$label "a resistor card with $label fails" -body {
        failure {sourb::fit::card_tc $resistor_card $card}
    } -result $message
}

# Recover the resistor figures
test fit-resistor {the table gives R27 70 kOhm within 1 mOhm, tc1 -1470 ppm/K within 0.01 ppm/K and tc2 2.7 ppm/K^2 within 0.001 ppm/K^2} -body {
    set fit [sourb::fit::resistor [table res] res]
    list [near [dict get $fit r27] 70e3 1e-3] [near [dict get $fit tc1] -1470e-6 1e-8] \
        [near [dict get $fit tc2] 2.7e-6 1e-9] [expr {[dict get $fit residue] < 1e-9}] \
        [sourb::fit::card_tc $fit $resistor_card]
} -result {1 1 1 1 {}}

test fit-resistor-tc1-swapped {a tc1 of the wrong sign fails the card} -body {
    sourb::fit::card_tc [sourb::fit::resistor [table res_tc1_swapped] res] $resistor_card
} -result {{tc1 1470 ppm/K is -1.000 times the card's -1470 ppm/K}}

test fit-resistor-tc2-doubled {a doubled tc2 fails the card} -body {
    sourb::fit::card_tc [sourb::fit::resistor [table res_tc2_doubled] res] $resistor_card
} -result {{tc2 5.4 ppm/K^2 is 2.000 times the card's 2.7 ppm/K^2}}

test fit-resistor-negative {a negative resistance fails} -body {
    failure {sourb::fit::resistor [table res_negative] "resistor sweep"}
} -result {resistor sweep has resistance -68209.036 at 45 C}

# Check the three-point hand calculation
foreach m {0 1} {
    test fit-three-points-m$m "three points of the m = $m table give Vg0 1.150 V within 0.1 mV and eta 4.20 within 0.005" -body {
        set three [sourb::fit::three_points [table vbe_m$m] $m]
        list [near [dict get $three vg0] 1.150 1e-4] [near [dict get $three eta] 4.20 0.005] \
            [sourb::fit::hand [fit vbe_m$m] $three]
    } -result {1 1 {}}
}

test fit-three-points-missing {a table without its -40 C point fails} -body {
    failure {sourb::fit::three_points [table vbe_m0_no_minus40] 0}
} -result {the sweep at m = 0 has no point at -40 C}

foreach {vg0 eta count} {
    1.1699 4.2 0
    1.1701 4.2 1
    1.1301 4.2 0
    1.1299 4.2 1
    1.15 4.499 0
    1.15 4.501 1
    1.15 3.901 0
    1.15 3.899 1
} {
    test fit-hand-$vg0-$eta "a three-point Vg0 $vg0 and eta $eta give $count reasons" -body {
        llength [sourb::fit::hand $nominal [list vg0 $vg0 eta $eta]]
    } -result $count
}

test fit-hand-reason {a three-point Vg0 0.0201 V high is named in the reason} -body {
    sourb::fit::hand $nominal {vg0 1.1701 eta 4.2}
} -result {{vg0 1.1500 at m = 0 is -0.0201 from the three-point value 1.1701, over 0.02}}

# Reject an unknown kit
test fit-nokit {an unknown kit fails with its name} -body {
    failure {sourb::kit::load nokit}
} -match glob -result {unknown kit 'nokit': no kits/nokit.tcl (known: *sg13g2*sky130*)}

test fit-command-nokit {bin/sourb fit nokit exits with status 1 and names the kit} -body {
    set status [catch {exec [info nameofexecutable] [file join $root bin sourb] fit nokit} message options]
    list $status [lrange [dict get $options -errorcode] 0 0] [lindex [dict get $options -errorcode] 2] $message
} -match glob -result {1 CHILDSTATUS 1 {sourb: unknown kit 'nokit': no kits/nokit.tcl (known: *)}}

# Read the kit version
test fit-version-changelog {a changelog gives its first release heading} -body {
    sourb::fit::version [version_kit changelog changelog.md]
} -result {nokit, changelog heading [Unreleased]}

test fit-version-nodeinfo {a nodeinfo file gives the node, open_pdks and 12 digits of the reference} -body {
    sourb::fit::version [version_kit nodeinfo nodeinfo.json]
} -result {nokit, open_pdks 0.0.1, sky130_fd_pr 0123456789ab}

test fit-version-missing {a missing version file fails} -body {
    failure {sourb::fit::version [version_kit changelog absent.md]}
} -match glob -result {kit version file */absent.md is missing}

test fit-version-no-heading {a changelog without a release heading fails} -body {
    failure {sourb::fit::version [version_kit changelog changelog_no_heading.md]}
} -match glob -result {*changelog_no_heading.md has no release heading}

test fit-version-no-build {a nodeinfo file without build.open_pdks fails} -body {
    failure {sourb::fit::version [version_kit nodeinfo nodeinfo_no_build.json]}
} -match glob -result {*nodeinfo_no_build.json has no build.open_pdks}

test fit-version-kind {an unknown version kind fails} -body {
    failure {sourb::fit::version [version_kit manifest changelog.md]}
} -result {kit version kind 'manifest' is not nodeinfo or changelog}

test fit-path-unset {a path with an unset variable fails} -setup {
    unset -nocomplain env(SOURB_NO_SUCH_ROOT)
} -body {
    failure {sourb::kit::path {$SOURB_NO_SUCH_ROOT/ihp-sg13g2/CHANGELOG.md}}
} -result {environment variable SOURB_NO_SUCH_ROOT is not set, and '$SOURB_NO_SUCH_ROOT/ihp-sg13g2/CHANGELOG.md' needs it}

# Run the fit without its tools
test fit-run-no-pdk {the SG13G2 fit fails without PDK_ROOT} -setup {
    set saved [array get env PDK_ROOT]
    unset -nocomplain env(PDK_ROOT)
} -body {
    failure {sourb::fit::run [sourb::kit::load sg13g2] test}
} -cleanup {
    array set env $saved
} -match glob -result {environment variable PDK_ROOT is not set, and '*' needs it}

test fit-run-no-ngspice {the SG13G2 fit fails without ngspice} -setup {
    set saved [array get env SOURB_NGSPICE]
    set env(SOURB_NGSPICE) sourb_no_such_ngspice
} -body {
    failure {sourb::fit::run [sourb::kit::load sg13g2] test}
} -cleanup {
    unset env(SOURB_NGSPICE)
    array set env $saved
} -result {ngspice is missing: 'sourb_no_such_ngspice' is not an executable on PATH}

# Read a sweep from a fake ngspice
proc fake_sweep {name} {
    set saved [array get ::env SOURB_NGSPICE]
    set ::env(SOURB_NGSPICE) [file join $::cases spice $name.sh]
    try {
        sourb::fit::sweep {name nokit spice {init {}}} $::sweep "* sweep\n"
    } finally {
        unset ::env(SOURB_NGSPICE)
        array set ::env $saved
    }
}

test fit-sweep {a fake ngspice sweep gives its table of celsius and value} -body {
    fake_sweep sweep
} -result {{-4.0000000000e+01 7.8292616400e-01} {-3.5000000000e+01 7.7322520400e-01} {-3.0000000000e+01 7.6348624740e-01}}

test fit-sweep-gap {a sweep without one of its values fails} -body {
    failure {fake_sweep sweep_gap}
} -match glob -result {ngspice printed no value_1 in */sweep}

# Read the coefficients that a model card states
set stated [file join $cases fit stated.spice]

test fit-stated-card {the card of res_case, not of the subcircuit before it, gives its three terms} -body {
    sourb::fit::stated_card $stated res_case resbody
} -result {tc1 -1.47e-3-5e-7*sheet tc2 2.7e-6 tnom 25}

test fit-stated-no-tnom {a card without tnom fails} -body {
    failure {sourb::fit::stated_card $stated res_no_tnom resbody}
} -match glob -result {the .model resbody card in * states no tnom}

test fit-stated-no-subcircuit {a subcircuit the file lacks fails} -body {
    failure {sourb::fit::stated_card $stated res_none resbody}
} -match glob -result {* has no subcircuit res_none}

test fit-stated-no-model {a model the subcircuit lacks fails} -body {
    failure {sourb::fit::stated_card $stated res_case reslead}
} -match glob -result {subcircuit res_case of * has no .model reslead r}

test fit-stated-missing {a missing model file fails} -body {
    failure {sourb::fit::stated_card [file join $cases fit none.spice] res_case resbody}
} -match glob -result {resistor model file */none.spice is missing}

# Moving tc1 -2470 ppm/K and tc2 2.7 ppm/K^2 from 25 C to 27 C, worked out in full:
# R27/R25 = 1 - 2 x 2470e-6 + 4 x 2.7e-6 = 0.9950708, tc1 = (-2470e-6 + 2 x 2 x 2.7e-6) / 0.9950708
# = -2471.38 ppm/K and tc2 = 2.7e-6 / 0.9950708 = 2.7134 ppm/K^2
test fit-move-tc {tc1 -2470 ppm/K and tc2 2.7 ppm/K^2 about 25 C give -2471.38 and 2.7134 about 27 C} -body {
    set moved [sourb::fit::move_tc -2470e-6 2.7e-6 25]
    list [format %.2f [expr {1e6 * [dict get $moved tc1]}]] [format %.4f [expr {1e6 * [dict get $moved tc2]}]]
} -result {-2471.38 2.7134}

test fit-move-tc-same {coefficients stated about 27 C stay as they are} -body {
    set moved [sourb::fit::move_tc -1e-3 2e-6 27.0]
    list [expr {[dict get $moved tc1] == -1e-3}] [expr {[dict get $moved tc2] == 2e-6}]
} -result {1 1}

# Fit both kits end to end
foreach {name vg0_range eta_range} {
    sg13g2 {0.97 0.99} {4.0 4.3}
    sky130 {1.10 1.12} {5.5 5.75}
} {
    test fit-run-$name "the $name fit writes fit.tcl with Vg0 in $vg0_range V, eta in $eta_range at m = 0 and residues under 1 mV" -body {
        puts "fit: sweeping $name with ngspice"
        flush stdout
        set report [sourb::fit::run [sourb::kit::load $name] "bin/sourb fit $name"]
        set file [file join $sourb::build $name fit.tcl]
        set written [read_fit $file]
        set junction [dict get $written junction]
        lassign $vg0_range vg0_low vg0_high
        lassign $eta_range eta_low eta_high
        set vg0 [dict get $junction m0 vg0]
        set eta [dict get $junction m0 eta]
        puts "fit: $name gives Vg0 [format %.4f $vg0] V and eta [format %.3f $eta] at m = 0"
        list [lindex [split $report \n] end] [dict get $written kit] \
            [expr {$vg0 >= $vg0_low && $vg0 <= $vg0_high}] [expr {$eta >= $eta_low && $eta <= $eta_high}] \
            [expr {[dict get $junction m0 residue] < 1e-3}] [expr {[dict get $junction m1 residue] < 1e-3}]
    } -result [list "fit: build/$name/fit.tcl" $name 1 1 1 1]
}

# The run above wrote both resistor sets and the stated coefficients of SKY130
test fit-run-sky130-resistors {SKY130 keeps the micro-binned tc1 near -1470 ppm/K, the flat set under 10 ppm/K and the stated -2471 ppm/K} -body {
    set written [read_fit [file join $sourb::build sky130 fit.tcl]]
    set binned [dict get $written resistors 2.85 tc1]
    set flat [dict get $written flat 2.85 tc1]
    set stated [dict get $written stated tc1]
    puts [format "fit: tc1 at 2.85 um %.1f ppm/K micro-binned, %.1f ppm/K flat, %.1f ppm/K stated" \
        [expr {1e6 * $binned}] [expr {1e6 * $flat}] [expr {1e6 * $stated}]]
    list [expr {abs($binned + 1470e-6) < 20e-6}] [expr {abs($flat) < 10e-6}] [expr {abs($stated + 2471.4e-6) < 1e-6}] \
        [lsort -real [dict keys [dict get $written flat]]]
} -result {1 1 1 {0.35 0.69 1.41 2.85 5.73}}

# The units that the sizing counts, against the 100 um sweep scaled to their length
test fit-run-sky130-units {SKY130 writes each sizing unit in both sets, within 5% of the 100 um sweep scaled to its length} -body {
    set written [read_fit [file join $sourb::build sky130 fit.tcl]]
    set result {}
    foreach unit {{2.85 5} {0.35 10}} {
        lassign $unit width length
        foreach {set long} {micro resistors flat flat} {
            set scaled [expr {[dict get $written $long $width r27] * $length / 100.0}]
            set ratio [expr {[dict get $written units $unit $set r27] / $scaled}]
            puts [format "fit: unit %s x %s um %s %.1f Ohm, %.3f of the scaled 100 um sweep" $width $length $set \
                [dict get $written units $unit $set r27] $ratio]
            lappend result [expr {$ratio > 0.95 && $ratio < 1.05}]
        }
    }
    set result
} -result {1 1 1 1}

test fit-resistor-deck-length {a resistor deck takes the length it is given, else the fit length} -body {
    set kit [sourb::kit::load sky130]
    list [regexp -line {^xr a 0 0 sky130_fd_pr__res_xhigh_po__base w=2.85 l=5$} [sourb::fit::resistor_deck $kit 2.85 0 5]] \
        [regexp -line {l=100$} [sourb::fit::resistor_deck $kit 2.85 1]]
} -result {1 1}

test fit-junction-deck-models {the SKY130 junction deck loads the files of the tt corner and no .lib} -body {
    set kit [sourb::kit::load sky130]
    set deck [sourb::fit::junction_deck $kit 0]
    set expected [sourb::kit::models $kit [sourb::kit::named $kit tt]]
    list [expr {[lrange [split $deck \n] 1 [llength $expected]] eq $expected}] [regexp -line {^\.lib} $deck]
} -result {1 0}

removeDirectory sweep
removeDirectory build
cleanupTests
