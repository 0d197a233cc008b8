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

# Return the fit of the m = 0 table with its 45 C point moved by an offset in V
proc bumped {offset} {
    set points [table vbe_m0]
    set index [lsearch -exact -index 0 $points 45]
    lset points $index 1 [format %.10g [expr {[lindex $points $index 1] + $offset}]]
    sourb::fit::junction $points 0
}

# Take the residue of a point high or low, just inside and past 1 mV
foreach {label offset reasons} {
    inside-high 1.0690e-3 {}
    past-high 1.0712e-3 {{largest residue at m = 0 is 1.001 mV, over 1.000 mV}}
    inside-low -1.0690e-3 {}
    past-low -1.0712e-3 {{largest residue at m = 0 is 1.001 mV, over 1.000 mV}}
} {
    test fit-residue-point-$label "a 45 C point [format %+.4f [expr {1e3 * $offset}]] mV off leaves a residue [expr {[llength $reasons] ? "of 1.0010 mV and fails" : "of 0.9990 mV and passes"}]" -body {
        set fit [bumped $offset]
        puts [format "fit: a 45 C point %+.4f mV off leaves a residue of %.4f mV" [expr {1e3 * $offset}] [expr {1e3 * [dict get $fit residue]}]]
        sourb::fit::judge [list $fit [fit vbe_m1]]
    } -result $reasons
}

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

# Hold each sweep point within 1e-6 C of its step, both ways
foreach {label celsius result} {
    inside-high -14.9999991 {no error}
    past-high -14.9999989 {sweep has -14.9999989 C where -15 C belongs}
    inside-low -15.0000009 {no error}
    past-low -15.0000011 {sweep has -15.0000011 C where -15 C belongs}
} {
    test fit-grid-$label "a point at $celsius C where -15 C belongs [expr {$result eq "no error" ? "passes" : "fails"}]" -body {
        set points [table vbe_m0]
        lset points 5 0 $celsius
        failure {sourb::fit::check_grid $points sweep}
    } -result $result
}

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

# Correct the junction over a current table
set spec {1e-8 1e-5 8}

# Read the synthetic current sweeps of tests/cases/fit
proc sweeps {name} {
    sourb::fit::read_sweeps [file join $::cases fit $name.tab]
}

# Return the analytic junction of the synthetic set: the m = 0 fit of its 1 uA sweep
proc synthetic_junction {} {
    set table [lindex [lsearch -inline -exact -index 0 [sweeps currents] 1e-06] 1]
    set fit [sourb::fit::junction $table 0]
    sourb::core::junction [dict get $fit vg0] [dict get $fit eta] [dict get $fit vbe_tr] 1e-6 300.15
}

# Return a junction with a correction table
proc corrected {junction correction} {
    sourb::core::junction [dict get $junction vg0] [dict get $junction eta] [dict get $junction vbe_tr] \
        [dict get $junction i0] [dict get $junction tr] $correction
}

test fit-currents-spec {a table from 10 nA to 10 uA at 8 a decade gives 25 currents with 1 uA the 17th} -body {
    set currents [sourb::fit::currents $spec]
    list [llength $currents] [lindex $currents 0] [lindex $currents 1] [lindex $currents 16] [lindex $currents end]
} -result {25 1e-08 1.33352e-08 1e-06 1e-05}

foreach {label table message} {
    odd {1e-8 1e-5 7} {current table from 1e-8 A to 1e-5 A has 21 steps at 7 a decade, not an even number, so that its last current is no knot}
    partial {1e-8 2e-5 8} {current table from 1e-8 A to 2e-5 A is not a whole number of steps at 8 a decade}
    reversed {1e-5 1e-8 8} {current table ends at 1e-8 A, not above its first current 1e-5 A}
    garbled {1e-8 1e-5x 8} {current table last '1e-5x' is not a positive number}
    fraction {1e-8 1e-5 2.5} {current table per_decade '2.5' is not a whole number of 2 or more}
    short {1e-8 1e-5} {current table '1e-8 1e-5' is not {first last per_decade}}
} {
    test fit-currents-$label "a $label current table fails" -body {
        failure {sourb::fit::currents $table}
    } -result $message
}

# Hold the steps of a table within 1e-6 of a whole number, both ways
foreach {label last steps} {
    inside-high 1.000000259e-05 +0.90e-6
    past-high 1.000000317e-05 +1.10e-6
    inside-low 9.99999741e-06 -0.90e-6
    past-low 9.999996834e-06 -1.10e-6
} {
    test fit-currents-whole-$label "a table to $last A, 24 steps $steps off, [expr {[string match inside* $label] ? "gives 25 currents" : "fails"}]" -body {
        if {[catch {sourb::fit::currents [list 1e-8 $last 8]} currents]} {
            return $currents
        }
        list [llength $currents] [lindex $currents end]
    } -result [expr {[string match inside* $label] ? {25 1e-05} \
        : "current table from 1e-8 A to $last A is not a whole number of steps at 8 a decade"}]
}

# A natural spline through (0, 0), (1, 1), (2, 0) bends by 6 (y0 - 2 y1 + y2) / 4 = -3 at
# x = 1, and through (0, 0), (1, 1), (2, 0), (3, 1) by -4 and +4, from 4 M1 + M2 = -12 and
# M1 + 4 M2 = 12
test fit-spline-closed-form {natural splines through three and four points bend as the closed form gives} -body {
    list [sourb::fit::spline {0 1 2} {0 1 0}] [sourb::fit::spline {0 1 2 3} {0 1 0 1}] [sourb::fit::spline {0 1} {3 4}]
} -result {{0.0 -3.0 0.0} {0.0 -4.0 4.0 0.0} {0.0 0.0}}

test fit-spline-linear {a natural spline through points on a line does not bend} -body {
    set xs {-4.6 -3.1 -0.7 0.0 2.3}
    set bends [sourb::fit::spline $xs [lmap x $xs {expr {0.5 - 2e-4 * $x}}]]
    expr {[tcl::mathfunc::max {*}[lmap bend $bends {expr {abs($bend)}}]] < 1e-15}
} -result 1

test fit-spline-unordered {spline points out of order fail} -body {
    failure {sourb::fit::spline {0 2 1} {0 1 0}}
} -result {spline points are not increasing at x = 1}

# The synthetic set: tolerances are 10 uV on VBE at every held-out current and temperature
# and 1 uV on the pair difference, against 0.57 mV that the analytic junction alone misses
test fit-table-synthetic {the synthetic set recovers VBE at every held-out current within 10 uV} -body {
    set junction [synthetic_junction]
    set correction [sourb::fit::table [sweeps currents] $spec $junction]
    set model [corrected $junction $correction]
    set worst 0.0
    set index 0
    foreach entry [sweeps currents] {
        lassign $entry current table
        if {$index % 2} {
            foreach point $table {
                lassign $point celsius vbe
                set misfit [expr {[sourb::core::vbe $model $current [sourb::model::kelvin $celsius]] - $vbe}]
                set worst [expr {max($worst, abs($misfit))}]
            }
        }
        incr index
    }
    puts [format "fit: synthetic table, held-out misfit %.3f uV (table says %.3f uV), all currents %.3f uV, cubic %.3f uV" \
        [expr {1e6 * $worst}] [expr {1e6 * [dict get $correction held_out]}] [expr {1e6 * [dict get $correction residue]}] \
        [expr {1e6 * [dict get $correction cubic]}]]
    list [expr {$worst < 10e-6}] [expr {abs($worst - [dict get $correction held_out]) < 1e-12}] \
        [llength [dict get $correction knots]] [sourb::fit::judge_table $correction]
} -result {1 1 13 {}}

test fit-table-synthetic-pair {the synthetic set gives VBE(750 nA) - VBE(94 nA) at 27 C within 1 uV, where the analytic junction misses by over 0.5 mV} -body {
    set junction [synthetic_junction]
    set model [corrected $junction [sourb::fit::table [sweeps currents] $spec $junction]]
    set exact {}
    foreach entry [sweeps pair] {
        lassign $entry current table
        dict set exact $current [lindex [lsearch -inline -exact -index 0 $table 27] 1]
    }
    set expected [expr {[dict get $exact 7.5e-07] - [dict get $exact 9.4e-08]}]
    set temp [sourb::model::kelvin 27]
    set pair [sourb::core::pair $model 7.5e-7 9.4e-8 $temp]
    set analytic [sourb::core::pair $junction 7.5e-7 9.4e-8 $temp]
    puts [format "fit: synthetic pair at 27 C %.6f mV, model %.6f mV, analytic %.6f mV" \
        [expr {1e3 * $expected}] [expr {1e3 * $pair}] [expr {1e3 * $analytic}]]
    list [expr {abs($pair - $expected) < 1e-6}] [expr {abs($analytic - $expected) > 0.5e-3}]
} -result {1 1}

# Check the limit of the corrected junction
foreach {residue count} {0.999e-4 0 1.001e-4 1} {
    test fit-table-limit-$residue "a corrected junction that misses by $residue V gives $count reasons" -body {
        set reasons [sourb::fit::judge_table [list residue $residue worst [list 3.16228e-08 125 -$residue]]]
        puts "fit: a misfit of $residue V gives {$reasons}"
        set reasons
    } -result [expr {$count ? {{the corrected junction misses ngspice by 0.1001 mV at 3.16228e-08 A and 125 C, over 0.100 mV}} : {}}]
}

test fit-table-limit-missing {a correction without its residue fails the judge} -body {
    failure {sourb::fit::judge_table {worst {1e-6 27 0.0}}}
} -result {the correction table has no residue}

# Return the correction of the synthetic sweeps with the 125 C point of the held-out 23.7 nA
# sweep moved so that the corrected junction misses it by a misfit in V
proc held_out {misfit} {
    set sweeps [sweeps currents]
    set junction [synthetic_junction]
    set model [corrected $junction [sourb::fit::table $sweeps $::spec $junction]]
    lassign [lindex $sweeps 3] current points
    lassign [lindex $points end] celsius vbe
    set clean [expr {[sourb::core::vbe $model $current [sourb::model::kelvin $celsius]] - $vbe}]
    lset sweeps 3 1 end 1 [expr {$vbe + $clean - $misfit}]
    sourb::fit::table $sweeps $::spec $junction
}

# Take the misfit of a held-out point either side of the corrected junction
foreach {label misfit} {inside-high 0.999e-4 past-high 1.001e-4 inside-low -0.999e-4 past-low -1.001e-4} {
    test fit-table-held-out-$label "a held-out point [format %.4f [expr {1e3 * abs($misfit)}]] mV [expr {$misfit > 0 ? "below" : "above"}] the corrected junction [expr {[string match inside* $label] ? "passes" : "fails"}]" -body {
        set correction [held_out $misfit]
        puts [format "fit: misfit %.5f mV at {%s}, held out %.5f mV" [expr {1e3 * [lindex [dict get $correction worst] 2]}] \
            [lrange [dict get $correction worst] 0 1] [expr {1e3 * [dict get $correction held_out]}]]
        sourb::fit::judge_table $correction
    } -result [expr {[string match inside* $label] ? {} \
        : {{the corrected junction misses ngspice by 0.1001 mV at 2.37137e-08 A and 125 C, over 0.100 mV}}}]
}

# Pick the worst point with it first and last
foreach {order points} {
    first {{1e-8 -40 -3e-5} {1e-7 27 2e-5} {1e-6 125 1e-6}}
    last {{1e-6 125 1e-6} {1e-7 27 2e-5} {1e-8 -40 -3e-5}}
} {
    test fit-worst-$order "the largest misfit is picked when it comes $order" -body {
        set worst [sourb::fit::worst $points]
        puts "fit: worst of the points with it $order is {$worst}"
        set worst
    } -result {1e-8 -40 -3e-5}
}

test fit-worst-none {no points to pick from fail} -body {
    failure {sourb::fit::worst {}}
} -result {no misfit points to pick the worst of}

# Reject spoilt current sweeps
test fit-sweeps-garbled {a current sweep with '0.61.5' fails} -body {
    failure {sweeps currents_garbled}
} -match glob -result {*currents_garbled.tab:*: '1e-07 45 0.61.5' is not three numbers}

test fit-sweeps-no-point {a current sweep without its 45 C point fails} -body {
    failure {sourb::fit::table [sweeps currents_no_point] $spec [synthetic_junction]}
} -result {VBE sweep at 1e-07 A holds 33 points, not the 34 from -40 to 125 C in 5 C steps}

test fit-sweeps-no-current {current sweeps without the one at 31.6 nA fail} -body {
    failure {sourb::fit::table [sweeps currents_no_current] $spec [synthetic_junction]}
} -result {the current sweeps have no sweep at 3.16228e-08 A}

test fit-sweeps-extra {a sweep at a current off the table fails} -body {
    set sweeps [sweeps currents]
    lappend sweeps [list 2e-6 [lindex $sweeps 0 1]]
    failure {sourb::fit::order $sweeps [sourb::fit::currents $spec]}
} -result {the current sweep at 2e-6 A is not at a current of the table}

test fit-sweeps-twice {two sweeps at one current fail} -body {
    set sweeps [sweeps currents]
    lappend sweeps [lindex $sweeps 3]
    failure {sourb::fit::order $sweeps [sourb::fit::currents $spec]}
} -result {the current sweeps hold 2 sweeps at 2.37137e-08 A}

test fit-sweeps-nan {a nan in a current sweep built in memory fails} -body {
    set sweeps [sweeps currents]
    lset sweeps 5 1 7 1 nan
    failure {sourb::fit::order $sweeps [sourb::fit::currents $spec]}
} -result {VBE sweep at 4.21697e-08 A holds 'nan', which is not a finite number}

# Match a sweep to a current of the table within 1e-6 of it, both ways
foreach {label at} {inside-high 1.0000009e-06 past-high 1.0000011e-06 inside-low 9.999991e-07 past-low 9.999989e-07} {
    test fit-sweeps-match-$label "a sweep at $at A [expr {[string match inside* $label] ? "is" : "is not"}] the sweep at 1 uA" -body {
        set sweeps [sweeps currents]
        set index [lsearch -exact -index 0 $sweeps 1e-06]
        lset sweeps $index 0 $at
        if {[catch {sourb::fit::order $sweeps [sourb::fit::currents $spec]} tables]} {
            return $tables
        }
        llength $tables
    } -result [expr {[string match inside* $label] ? 25 : "the current sweeps have no sweep at 1e-06 A"}]
}

# Read a correction into the junction
set synthetic_correction [sourb::fit::table [sweeps currents] $spec [synthetic_junction]]

foreach key {i0 tr base knots coefficients second} {
    test fit-junction-correction-no-$key "a correction without $key fails in core::junction" -body {
        failure {corrected [synthetic_junction] [dict remove $synthetic_correction $key]}
    } -result "junction correction has no $key"
}

foreach {label key value message} {
    other-vg0 base {vg0 1.2 eta 5.0 vbe_tr 0.67} {junction correction was fitted against vg0 1.2, not *}
    other-i0 i0 2e-6 {junction correction was fitted against i0 2e-6, not 1e-6}
    short-row coefficients {{1 2 3}} {junction correction has 1 coefficient rows and 13 second-derivative rows for 13 knots}
} {
    test fit-junction-correction-$label "a correction with $key '$value' fails in core::junction" -body {
        failure {corrected [synthetic_junction] [dict replace $synthetic_correction $key $value]}
    } -match glob -result $message
}

test fit-junction-correction-no-eta {a correction whose base lacks eta fails in core::junction} -body {
    set base [dict remove [dict get $synthetic_correction base] eta]
    failure {corrected [synthetic_junction] [dict replace $synthetic_correction base $base]}
} -result {junction correction states no eta of the junction it corrects}

# Hold the Vg0 that a correction states within 1e-9 of the junction's, both ways
foreach {label factor} {inside-high 1.0000000009 past-high 1.0000000011 inside-low 0.9999999991 past-low 0.9999999989} {
    test fit-junction-correction-vg0-$label "a correction fitted against $factor times the junction's Vg0 [expr {[string match inside* $label] ? "is read" : "fails"}]" -body {
        set junction [synthetic_junction]
        set vg0 [dict get $junction vg0]
        set stated [expr {$factor * $vg0}]
        set base [dict replace [dict get $synthetic_correction base] vg0 $stated]
        set message [failure {corrected $junction [dict replace $synthetic_correction base $base]}]
        puts "fit: Vg0 $stated stated against $vg0: $message"
        expr {$message eq "junction correction was fitted against vg0 $stated, not $vg0" ? "fails" : $message}
    } -result [expr {[string match inside* $label] ? "no error" : "fails"}]
}

test fit-junction-correction-nan {a correction with a nan coefficient fails in core::junction} -body {
    set coefficients [dict get $synthetic_correction coefficients]
    lset coefficients 4 2 nan
    failure {corrected [synthetic_junction] [dict replace $synthetic_correction coefficients $coefficients]}
} -result {junction correction holds 'nan', which is not a finite number}

test fit-junction-plain {a junction without a correction gives the analytic VBE, and with one adds dV} -body {
    set junction [synthetic_junction]
    set temp 350.0
    dict with junction {}
    set analytic [expr {$a - $b * $temp + $eta * $kq * ($temp - $tr - $temp * log($temp / $tr)) + $kq * $temp * log(3e-7 / $i0)}]
    set model [corrected $junction $synthetic_correction]
    set shift [sourb::core::shift [dict get $model spline] [expr {log(3e-7 / $i0)}] [expr {$temp - $tr}]]
    list [expr {[sourb::core::vbe $junction 3e-7 $temp] == $analytic}] [dict exists $junction spline] \
        [expr {abs([sourb::core::vbe $model 3e-7 $temp] - $analytic - $shift) < 1e-15}]
} -result {1 0 1}

# dV = (alpha + beta (T - Tr)) x with x = ln(I/i0) on every knot and no bend: the pair
# difference is (kT/q + alpha + beta (T - Tr)) ln(I1/I2), worked out with alpha 0.4 mV,
# beta 2 uV/K, T = 350 K and I1/I2 = 750/94: ln(750/94) = 2.076778, kT/q = 30.160666 mV,
# so 2.076778 x (30.160666 + 0.4 + 0.0997) mV = 63.675 mV. The pair at 3 nA and 1 nA lies
# below the first knot, on the straight line.
test fit-junction-pair-closed-form {a correction linear in x gives the closed-form pair difference, 63.675 mV at 350 K} -body {
    set junction [sourb::core::junction 1.11 5.6 0.68 1e-6]
    set knots [lmap current [sourb::fit::currents $spec] {expr {log($current / 1e-6)}}]
    set alpha 0.4e-3
    set beta 2e-6
    set coefficients [lmap x $knots {list [expr {$alpha * $x}] [expr {$beta * $x}] 0.0 0.0}]
    set second [lmap x $knots {list 0.0 0.0 0.0 0.0}]
    set model [corrected $junction [dict create i0 1e-6 tr 300.15 base {vg0 1.11 eta 5.6 vbe_tr 0.68} \
        knots $knots coefficients $coefficients second $second]]
    set temp 350.0
    set closed [expr {($sourb::model::kq * $temp + $alpha + $beta * ($temp - 300.15)) * log(750.0 / 94.0)}]
    set pair [sourb::core::pair $model 7.5e-7 9.4e-8 $temp]
    puts [format "fit: closed-form pair %.6f mV, model %.6f mV" [expr {1e3 * $closed}] [expr {1e3 * $pair}]]
    list [expr {abs($pair - $closed) < 1e-12}] [format %.3f [expr {1e3 * $pair}]] \
        [expr {abs([sourb::core::pair $model 3e-9 1e-9 $temp] - ($sourb::model::kq * $temp + $alpha + $beta * ($temp - 300.15)) * log(3.0)) < 1e-12}]
} -result {1 63.675 1}

# Read the correction of a fit file's contents
test fit-correction-none {a fit without a correction gives none} -body {
    sourb::fit::correction {vg0 1.1 eta 5.6}
} -result {}

test fit-correction-missing {a fit whose correction lacks its held-out residue fails} -body {
    failure {sourb::fit::correction [list correction [dict remove $synthetic_correction held_out]]}
} -result {the correction of the fit file has no held_out}

# Write the decks of the current table and the pair
test fit-junction-deck-options {every SKY130 junction deck carries the kit's options line after the models} -body {
    set kit [sourb::kit::load sky130]
    set count [llength [sourb::kit::models $kit [sourb::kit::named $kit tt]]]
    lmap deck [list [sourb::fit::junction_deck $kit 0] [sourb::fit::junction_deck $kit 1] [sourb::fit::junction_deck $kit 0 1e-08]] {
        list [lindex [split $deck \n] [expr {$count + 1}]] [regexp -line {^\.param i0 = (\S+)$} $deck -> current] $current
    }
} -result {{{.options reltol=1e-7 vntol=1e-10 abstol=1e-16} 1 1e-6} {{.options reltol=1e-7 vntol=1e-10 abstol=1e-16} 1 1e-6} {{.options reltol=1e-7 vntol=1e-10 abstol=1e-16} 1 1e-08}}

test fit-junction-deck-no-options {a kit without junction options fails} -body {
    set kit [sourb::kit::load sky130]
    dict unset kit fit options
    failure {sourb::fit::junction_deck $kit 0}
} -result {the fit section of kit sky130 has no options line for its junction decks}

test fit-pair-deck {the pair deck feeds two units their own currents at its temperature in the models that signoff loads} -body {
    set kit [sourb::kit::load sky130]
    set deck [sourb::fit::pair_deck $kit 7.5e-7 9.4e-8 27]
    set expected [sourb::kit::models $kit [sourb::kit::named $kit tt]]
    list [expr {[lrange [split $deck \n] 1 [llength $expected]] eq $expected}] \
        [regexp -all -line {^\.options reltol=1e-7 vntol=1e-10 abstol=1e-16$} $deck] [regexp -line {^\.temp 27$} $deck] \
        [regexp -line {^i1 0 e1 dc 7.5e-7$} $deck] [regexp -line {^i2 0 e2 dc 9.4e-8$} $deck] \
        [regexp -line {^xq1 0 0 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40$} $deck] \
        [regexp -line {^xq2 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40$} $deck]
} -result {1 1 1 1 1 1 1}

test fit-pair-deck-sg13g2 {the SG13G2 pair ties each unit's base to its collector} -body {
    set deck [sourb::fit::pair_deck [sourb::kit::load sg13g2] 7.5e-7 9.4e-8 27]
    list [regexp -line {^xq1 e1 e1 0 0 npn13G2$} $deck] [regexp -line {^xq2 e2 e2 0 0 npn13G2$} $deck]
} -result {1 1}

test fit-pair-deck-current {a pair with a current of zero fails} -body {
    failure {sourb::fit::pair_deck [sourb::kit::load sky130] 7.5e-7 0 27}
} -result {pair currents 7.5e-7 A and 0 A are not both positive}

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
    foreach unit {{2.85 10} {0.35 40}} {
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

# The runs above wrote the correction of each kit that has a current table
foreach name {sky130 sg13g2} {
    test fit-run-$name-correction "$name writes a correction within 0.1 mV of every swept current, and its pair at 27 C agrees with an ngspice operating point within 10 uV" -body {
        set kit [sourb::kit::load $name]
        set written [read_fit [file join $sourb::build $name fit.tcl]]
        set correction [sourb::fit::correction $written]
        set model [sourb::core::junction [dict get $written vg0] [dict get $written eta] \
            [dict get $written junction m0 vbe_tr] [dict get $kit fit current] 300.15 $correction]
        set pair [sourb::core::pair $model 7.5e-7 9.4e-8 300.15]
        set spice [sourb::fit::pair $kit [file join $sweep pair_$name] 7.5e-7 9.4e-8 27]
        puts [format "fit: %s correction, largest misfit %.4f mV, held out %.4f mV; pair at 27 C %.4f mV model, %.4f mV ngspice" \
            $name [expr {1e3 * [dict get $correction residue]}] [expr {1e3 * [dict get $correction held_out]}] \
            [expr {1e3 * $pair}] [expr {1e3 * $spice}]]
        list [expr {[dict get $correction residue] <= 1e-4}] [expr {[dict get $correction held_out] <= 1e-4}] \
            [llength [dict get $correction knots]] [expr {abs($pair - $spice) < 10e-6}]
    } -result {1 1 13 1}
}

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
