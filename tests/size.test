# Sizing step

source [file join [file dirname [info script]] common.tcl]

set junction [sourb::core::junction 1.1097 5.617 0.6796 1e-6]
set kq $sourb::model::kq
set tr $sourb::core::tr

# Return a core design of 600 kOhm R1 with every resistor at one tc1 and tc2, the R4 branch
# open unless a ratio R1/R4 is given, and no gds term unless one is given
proc core {{tc1 0.0} {tc2 0.0} {rho open} {lambda 0.0}} {
    set r1 600e3
    set design [dict create n 8 junction $::junction lambda $lambda \
        r1a [list $r1 $tc1 $tc2] r1b [list $r1 $tc1 $tc2] rout [list 320e3 $tc1 $tc2] \
        ptat [list [list 66e3 $tc1 $tc2]]]
    if {$rho eq "open"} {
        dict set design r4a open
        dict set design r4b open
    } else {
        dict set design r4a [list [expr {$r1 / $rho}] $tc1 $tc2]
        dict set design r4b [list [expr {$r1 / $rho}] $tc1 $tc2]
    }
    return [sourb::core::complete $design]
}

# Return VBE1 and dVBE1/dT at 27 C by eq. (11) for Q1 at the PTAT current of a design, m = 1
proc vbe_hand {design} {
    set n [dict get $design n]
    set current [expr {$::kq * $::tr * log($n) * [sourb::core::conductance $design]}]
    set vbe [expr {0.6796 + $::kq * $::tr * log($current / 1e-6)}]
    return [list $vbe [expr {($vbe - 1.1097 - (5.617 - 1) * $::kq * $::tr) / $::tr}]]
}

# Return -dVBE1/dT / ((k/q) ln N)
proc closed_form {design} {
    return [expr {-[lindex [vbe_hand $design] 1] / ($::kq * log([dict get $design n]))}]
}

# Run a script with a proc of the tool replaced by another, and put the tool's proc back
proc replaced {name arguments body script} {
    rename $name ${name}_kept
    proc $name $arguments $body
    try {
        uplevel 1 $script
    } finally {
        rename $name {}
        rename ${name}_kept $name
    }
}

# A1 against the closed form with no R4 and no resistor tc
test size-a1-closed-form "A1 for zero slope with no R4 and no tc is -(dVBE1/dT)/((k/q) ln N)" -body {
    set design [sourb::core::level [core]]
    set a1 [sourb::core::a1 $design]
    set hand [closed_form $design]
    list [expr {abs($a1 / $hand - 1) < 1e-4}] [format %.3f $a1]
} -result {1 10.257}

# A1 against a change of tc1 (DR-2): Q1's current exponent becomes 1 - Tr tc1, and Q1's
# current follows A1, so A1 moves by Tr tc1 / (ln N + 1/A1)
proc tc1_hand {tc1 a1} {
    return [expr {$::tr * $tc1 / (log(8) + 1.0 / $a1)}]
}

test size-a1-tc1 "A1 falls by Tr x 1470 ppm/K / (ln 8 + 1/A1) = 0.203 when every resistor takes tc1 of -1470 ppm/K" -body {
    set flat [sourb::core::a1 [sourb::core::level [core]]]
    set tilted [sourb::core::a1 [sourb::core::level [core -1.47e-3]]]
    set hand [tc1_hand -1.47e-3 $flat]
    list [expr {abs(($tilted - $flat) / $hand - 1) < 0.01}] [format %.3f [expr {$tilted - $flat}]] [format %.3f $hand]
} -result {1 -0.203 -0.203}

test size-a1-tc1-sign "A1 rises when tc1 is positive, the other sense" -body {
    set flat [sourb::core::a1 [sourb::core::level [core]]]
    set tilted [sourb::core::a1 [sourb::core::level [core 1.0e-3]]]
    expr {abs(($tilted - $flat) / [tc1_hand 1.0e-3 $flat] - 1) < 0.01}
} -result 1

# The gds term (DR-3): after a trim at 27 C the output tilts by
# lambda Vref (dVBE1/dT - (VBE1 - Vref)/Tr)
test size-gds-term "gds/ID of 0.01 /V tilts the trimmed curve by the closed-form figure of 21 ppm/K" -body {
    set plain [sourb::core::trim [sourb::core::level [core]] 0.6]
    set loaded [sourb::core::trim [dict replace $plain lambda 0.01] 0.6]
    set tc [sourb::core::difference $loaded $plain 0.6]
    lassign [vbe_hand $plain] va slope
    set hand [expr {0.01 * abs($slope - ($va - 0.6) / $::tr) * 1e6}]
    list [expr {abs($tc / $hand - 1) < 0.1}] [format %.1f $hand]
} -result {1 21.0}

# The printed closed-form check: the slope with the R4 branch open and no tc
test size-hand-slope "the predicted slope at 27 C agrees with A2 (dVBE1/dT + A1 (k/q) ln N)" -body {
    set design [core]
    set model [sourb::core::slope $design]
    set hand [sourb::size::hand_slope $design]
    list [expr {abs($model / $hand - 1) < 1e-3}] [expr {$hand < 0}]
} -result {1 1}

test size-hand-slope-sign "a closed-form slope of the opposite sign or twice the size is told apart" -body {
    set design [core]
    set model [sourb::core::slope $design]
    set hand [sourb::size::hand_slope $design]
    list [expr {abs($model / -$hand - 1) < 0.02}] [expr {abs($model / (2 * $hand) - 1) < 0.02}]
} -result {0 0}

# The textbook R1/R4 cancels the curvature at 27 C once Q3's bias dwarfs the R4 currents
test size-textbook "with Q3 biased at 40 times the branch current the textbook R1/R4 leaves under 3% of the curvature" -body {
    set open [sourb::core::level [dict replace [core] e41 39.0]]
    set probe [sourb::core::level [dict replace [core 0.0 0.0 4.6] e41 39.0]]
    set m1 [sourb::core::exponent $probe iq1]
    set m3 [sourb::core::exponent $probe iq3]
    set rho [sourb::size::textbook 5.617 $m1 $m3]
    set cancelled [sourb::core::level [dict replace [core 0.0 0.0 $rho] e41 39.0]]
    set bend {}
    foreach design [list $open $cancelled] {
        set values [lmap celsius {22 27 32} {sourb::core::value $design $celsius r1i}]
        lappend bend [expr {([lindex $values 0] - 2 * [lindex $values 1] + [lindex $values 2]) / 25.0}]
    }
    expr {abs([lindex $bend 1] / [lindex $bend 0]) < 0.03}
} -result 1

test size-textbook-exponents "the textbook ratio fails when Q3's exponent is not below Q1's" -body {
    failure {sourb::size::textbook 5.617 0.5 0.6}
} -match glob -result {*cannot cancel the ln T terms}

# The emitter ratio (DR-8)
foreach n {1 0 -8} {
    test size-ratio-$n "N = $n is rejected as a garbled input" -body {
        failure {sourb::size::ratio $n}
    } -match glob -result "emitter ratio N = $n leaves no PTAT voltage*garbled*"
}

test size-ratio-words "a word for N is rejected" -body {
    failure {sourb::size::ratio eight}
} -result {emitter ratio N = 'eight' is not a whole number}

test size-offset-error "1 mV is 1.86% of (kT/q) ln 8 and 1.22% of (kT/q) ln 24 at 27 C" -body {
    list [format %.2f [expr {100 * [sourb::size::offset_error 8]}]] [format %.2f [expr {100 * [sourb::size::offset_error 24]}]]
} -result {1.86 1.22}

test size-design-n-one "a core design with N = 1 fails before any solve" -body {
    failure {sourb::core::complete [dict replace [core] n 1]}
} -match glob -result {emitter ratio N = 1 is not a number above 1}

# Hold the residual of the branch equations within 1e-12 of the mirror current
foreach {label residual} {inside-high 0.99e-18 past-high 1.01e-18 inside-low -0.99e-18 past-low -1.01e-18} {
    test size-solve-residual-$label "a residual of $residual A on 1 uA [expr {[string match inside* $label] ? "is solved" : "fails"}]" -body {
        set ::residual $residual
        replaced sourb::core::residual {design celsius temp iq1 args} {
            dict create residual $::residual ia 1e-6 iq1 $iq1
        } {
            catch {sourb::core::solve [core] 27.0} solution
        }
        puts "size: a residual of $residual A on 1 uA gives {$solution}"
        expr {[dict exists $solution residual] ? [dict get $solution residual] : $solution}
    } -result [expr {[string match inside* $label] ? $residual : "the branch equations do not converge at 27.0 C"}]
}

# Return f of the secant search by call count. The second value makes the first step the
# given size, and halving f after that repeats the step.
proc stepped {size design} {
    incr ::calls
    switch -- $::calls {
        1 {set ::value 1.0}
        2 {
            set gap [expr {1.0 * 1.01 - 1.0}]
            set ::value [expr {$size / ($gap + $size)}]
        }
        default {set ::value [expr {$::value / 2}]}
    }
    return $::value
}

# Hold the steps of the secant search within 1e-11 of the scale
foreach {label ratio result} {
    inside-high 0.99 3
    past-high 1.01 {62 {the PTAT scale does not converge}}
    inside-low -0.99 3
    past-low -1.01 {62 {the PTAT scale does not converge}}
} {
    test size-search-step-$label "secant steps of $ratio times 1e-11 of the scale [expr {[string is integer $result] ? "converge" : "do not converge"}]" -body {
        set ::calls 0
        set size [expr {$ratio * 1e-11 * 1.01}]
        if {[catch {sourb::core::search {scale 1.0} [list stepped $size]} design]} {
            puts "size: the search fails after $::calls calls"
            return [list $::calls $design]
        }
        puts [format "size: the search stops at scale 1.01 %+.4e after %d calls" [expr {[dict get $design scale] - 1.01}] $::calls]
        set ::calls
    } -result $result
}

# The A2 error (DR-13)
test size-a2-under "A2 0.049% off passes" -body {
    set wanted [expr {104.0 / 184 / 1.00049}]
    format %.5f [expr {100 * [sourb::size::a2_check $wanted 104 184 5e-4]}]
} -result 0.04900

test size-a2-past "A2 0.051% off fails" -body {
    set wanted [expr {104.0 / 184 / 1.00051}]
    failure {sourb::size::a2_check $wanted 104 184 5e-4}
} -match glob -result {A2 = 104/184 = 0.565217 is 0.0510% off*more than 0.050%}

test size-a2-under-low "A2 0.049% low passes" -body {
    set wanted [expr {104.0 / 184 / 0.99951}]
    format %.5f [expr {100 * [sourb::size::a2_check $wanted 104 184 5e-4]}]
} -result -0.04900

test size-a2-past-low "A2 0.051% low fails as well" -body {
    set wanted [expr {104.0 / 184 / 0.99949}]
    failure {sourb::size::a2_check $wanted 104 184 5e-4}
} -match glob -result {*-0.0510% off*}

# The TC budget (DR-4, DR-20): fixed 7 plus 3.3 times the root sum of squares
proc terms_for {total} {
    set rss [expr {($total - 7.0) / 3.3}]
    return [dict create vos [expr {$rss * 0.8}] e21 [expr {$rss * 0.6}]]
}

test size-budget-under "a budget of 49.99 ppm/K passes" -body {
    set result [sourb::size::budget {a2 0.5 residue 5.0 half_step 1.5} [terms_for 49.99] 50 3.3]
    format %.2f [dict get $result total]
} -result 49.99

test size-budget-past "a budget of 50.01 ppm/K fails" -body {
    failure {sourb::size::budget {a2 0.5 residue 5.0 half_step 1.5} [terms_for 50.01] 50 3.3}
} -match glob -result {the TC budget is 50.01 ppm/K*more than 50 ppm/K*}

test size-budget-no-room "fixed terms of 50 ppm/K leave no room" -body {
    failure {sourb::size::budget {a2 0.5 residue 45.0 half_step 4.5} {} 50 3.3}
} -match glob -result {the fixed terms*sum to 50.00 ppm/K and leave no room under 50 ppm/K}

test size-budget-largest-first "the largest term is found when it comes first" -body {
    dict get [sourb::size::budget {a2 1} {e21 4.0 vos 3.0 rout 2.0} 50 3.3] largest
} -result e21

test size-budget-largest-last "the largest term is found when it comes last" -body {
    dict get [sourb::size::budget {a2 1} {rout 2.0 vos 3.0 e21 4.0} 50 3.3] largest
} -result e21

test size-budget-garbled "a garbled term fails" -body {
    failure {sourb::size::budget {a2 1} {vos nan} 50 3.3}
} -result {mismatch TC term vos 'nan' is not a number of 0 or more}

# The allocation of the room
test size-allocate "the shared areas fill the room exactly, larger coefficients taking more area" -body {
    set variables {input {400.0 2} mirror {450.0 3.2}}
    set areas [sourb::size::allocate $variables 8.0]
    set sum 0.0
    dict for {name entry} $variables {
        lassign $entry coefficient weight
        set sum [expr {$sum + $coefficient ** 2 / [dict get $areas $name]}]
    }
    list [format %.6f [expr {sqrt($sum)}]] [expr {[dict get $areas mirror] / [dict get $areas input] < 450.0 / 400.0}]
} -result {8.000000 1}

test size-allocate-fixed "a fixed area takes its term out of the room first" -body {
    set variables {input {400.0 2} mirror {450.0 3.2}}
    set areas [sourb::size::allocate $variables 8.0 {mirror 4000.0}]
    set term [expr {400.0 ** 2 / [dict get $areas input] + 450.0 ** 2 / 4000.0}]
    format %.6f [expr {sqrt($term)}]
} -result 8.000000

test size-allocate-full "a fixed area that fills the room fails" -body {
    failure {sourb::size::allocate {input {400.0 2} mirror {450.0 3.2}} 8.0 {mirror 3000.0}}
} -match glob -result {the fixed areas (mirror 3000 um2) fill the room of 8.00 ppm/K per sigma}

# The trim
test size-shunts "the trim reaches its range each way with the mid-code on the exact conductance" -body {
    set units {body {3626.0 0 0} trim {73546.2 0 0}}
    set trim [sourb::size::shunts $units 13.7e-6 0.035 5]
    list [expr {[dict get $trim low] <= -0.035}] [expr {[dict get $trim high] >= 0.035}] \
        [expr {abs([dict get $trim mid_error]) < [dict get $trim step] / 2}] \
        [expr {[dict get $trim step] < 0.035 / 15 * 1.05}]
} -result {1 1 1 1}

test size-shunts-range "a trim range outside 0 to 0.5 fails" -body {
    failure {sourb::size::shunts {body {3626.0 0 0} trim {73546.2 0 0}} 13.7e-6 0.6 5}
} -result {trim range 0.6 is not between 0 and 0.5}

# Hold the trim range within 0 to 0.5
foreach {label range result} {
    past-low 0 {trim range 0 is not between 0 and 0.5}
    inside-low 0.0001 {no error}
    inside-high 0.4999 {no error}
    past-high 0.5 {trim range 0.5 is not between 0 and 0.5}
} {
    test size-shunts-range-$label "a trim range of $range [expr {$result eq "no error" ? "is placed" : "fails"}]" -body {
        failure {sourb::size::shunts {body {3626.0 0 0} trim {73546.2 0 0}} 13.7e-6 $range 5}
    } -result $result
}

test size-members "code 16 of a 5-bit trim switches in only the top shunt" -body {
    set units {body {1000.0 0 0} trim {5000.0 0 0}}
    set members [sourb::size::members $units {ptat 20 fixed 0 msb 3 bits 5} 16]
    lmap member $members {lindex $member 0}
} -result {20000.0 15000.0}

test size-members-lsb "code 1 switches in the bottom shunt, 16 times the top one's units" -body {
    set units {body {1000.0 0 0} trim {5000.0 0 0}}
    set members [sourb::size::members $units {ptat 20 fixed 7 msb 3 bits 5} 1]
    lmap member $members {lindex $member 0}
} -result {20000.0 35000.0 240000.0}

# The margins (DR-17)
proc state {va vgs_input sat_bias} {
    set points {}
    foreach role {mirror cascode diode bias input source source_diode fold load} {
        dict set points $role {vgs 0.5 vdsat 0.05}
    }
    dict set points input vgs $vgs_input
    dict set points bias vdsat $sat_bias
    dict set points mirror vgs 1.2
    dict set points diode vgs 1.4
    dict set points cascode vgs 1.1
    dict set points fold vgs 1.1
    return [dict create vdd 1.62 temp 125 points $points \
        solution [dict create va $va vb $va v3 [expr {$va + 0.02}] vref 0.6]]
}

test size-tail-above "the tail margin 1 mV above zero at 125 C, held against 4 kT/q" -body {
    set floor [expr {4 * $::kq * 398.15}]
    set margins [sourb::amplifier::margin_set [state [expr {0.30 + $floor + 0.001}] 0.30 0.05]]
    format %.4f [dict get $margins tail]
} -result 0.0010

test size-tail-below "the tail margin 1 mV below zero fails and is named" -body {
    set floor [expr {4 * $::kq * 398.15}]
    set margins [sourb::amplifier::margin_set [state [expr {0.30 + $floor - 0.001}] 0.30 0.05]]
    failure {sourb::amplifier::worst [dict create ff_hot_lowv $margins]}
} -match glob -result {VDS falls below the saturation voltage: tail at ff_hot_lowv -1.0 mV}

test size-tail-vdsat "the model's Vdsat is used where it is above 4 kT/q" -body {
    set margins [sourb::amplifier::margin_set [state 0.60 0.30 0.20]]
    format %.3f [dict get $margins tail]
} -result 0.100

test size-margin-just-above "a margin of +0.1 mV passes" -body {
    sourb::amplifier::worst {tt {mirror 0.2 tail 0.0001}}
} -result {tt tail 0.0001}

test size-margin-just-below "a margin of -0.1 mV fails" -body {
    failure {sourb::amplifier::worst {tt {mirror 0.2 tail -0.0001}}}
} -result {VDS falls below the saturation voltage: tail at tt -0.1 mV}

test size-worst-first "the worst corner is found when it comes first" -body {
    sourb::amplifier::worst {ss_cold_lowv {input 0.05 tail 0.3} tt {input 0.2 tail 0.2}}
} -result {ss_cold_lowv input 0.05}

test size-worst-last "the worst corner is found when it comes last" -body {
    sourb::amplifier::worst {tt {input 0.2 tail 0.2} ss_cold_lowv {input 0.05 tail 0.3}}
} -result {ss_cold_lowv input 0.05}

test size-worst-garbled "a garbled margin fails" -body {
    failure {sourb::amplifier::worst {tt {input abc}}}
} -result {margin input at tt 'abc' is not a number}

# The inversion levels
test size-inversion-input "an input pair at gm/ID 19.99 fails and at 20.01 passes" -body {
    set settings {devices {input {device nfet_01v8_lvt vds 0.9 least 20}}}
    list [failure {sourb::amplifier::inversion $settings {input {gm_id 19.99}}}] \
        [failure {sourb::amplifier::inversion $settings {input {gm_id 20.01}}}]
} -result {{the inversion levels fail: input at gm/ID 19.99 /V is under 20} {no error}}

test size-inversion-mirror "a mirror at gm/ID 8.01 fails and at 7.99 passes" -body {
    set settings {devices {mirror {device pfet_01v8 vds 0.2 most 8}}}
    list [failure {sourb::amplifier::inversion $settings {mirror {gm_id 8.01}}}] \
        [failure {sourb::amplifier::inversion $settings {mirror {gm_id 7.99}}}]
} -result {{the inversion levels fail: mirror at gm/ID 8.01 /V is over 8} {no error}}

# Bound one role's gm/ID on both sides
foreach {label gmid result} {
    past-low 9.99 {the inversion levels fail: fold at gm/ID 9.99 /V is under 10}
    inside-low 10.01 {no error}
    inside-high 19.99 {no error}
    past-high 20.01 {the inversion levels fail: fold at gm/ID 20.01 /V is over 20}
} {
    test size-inversion-both-$label "a role bounded to gm/ID 10 to 20 at $gmid [expr {$result eq "no error" ? "passes" : "fails"}]" -body {
        set settings {devices {fold {device pfet_01v8 vds 0.9 least 10 most 20}}}
        failure {sourb::amplifier::inversion $settings [list fold [list gm_id $gmid]]}
    } -result $result
}

# Read the working VDS of one corner until no VGS moves by 1 uV, with the tables replaced
# by a mirror whose VGS moves by a step at every read
foreach {label step} {inside-high 0.99e-6 past-high 1.01e-6 inside-low -0.99e-6 past-low -1.01e-6} {
    test size-corner-settle-$label "a mirror VGS that moves by [format %.2f [expr {1e6 * $step}]] uV a read [expr {[string match inside* $label] ? "settles" : "fails"}]" -body {
        set ::reads 0
        set ::step $step
        set settings {corners {vbe {tt 0.0} res {typ 1.0}} amplifier {reference 4 tail 2 fold 1}}
        set devices {}
        foreach role {mirror spare reference cascode reference_cascode diode bias input source source_diode fold load} {
            dict set devices $role [list role $role]
        }
        set corner {name tt process tt res typ temp 27 vdd 1.8}
        replaced sourb::transistor::at {tables device current corner {vds ""}} {
            set vgs 0.5
            if {[dict get $device role] eq "mirror"} {
                set vgs [expr {1.0 + [incr ::reads] * $::step}]
            }
            dict create vgs $vgs vdsat 0.05 gm_id 10.0 gds_id 0.01
        } {
            catch {sourb::amplifier::corner {} $settings $devices [sourb::core::level [core 0.0 0.0 4.6]] $corner} state
        }
        puts "size: [expr {[dict exists $state points] ? "settled after $::reads mirror reads" : $state}]"
        expr {[dict exists $state points] ? $::reads : $state}
    } -result [expr {[string match inside* $label] ? 2 : "the working VDS of the devices do not settle at corner tt"}]
}

# The loop estimate against a closed-form figure
test size-loop-hand "with no node capacitance and a far mirror pole, unity gain is gm gm (rB - rA) / (2 pi C)" -body {
    set loop {gain 1e-9 node_a 24e3 node_b 50e3 pole 1e12 node_capacitance 0.0 balance 0.0}
    set result [sourb::amplifier::margin $loop 50e-12]
    set hand [expr {1e-9 * 26e3 / (2 * acos(-1) * 50e-12)}]
    list [expr {abs([dict get $result unity] / $hand - 1) < 1e-3}] [format %.1f [dict get $result phase]]
} -result {1 90.0}

test size-loop-balance "a capacitor that balances node A's time constant leaves node B's pole alone" -body {
    set loop {gain 1e-9 node_a 25e3 node_b 50e3 pole 1e12 node_capacitance 20e-12 balance 20e-12}
    set result [sourb::amplifier::margin $loop 50e-12]
    set omega [expr {2 * acos(-1) * [dict get $result unity]}]
    expr {abs([dict get $result phase] - (90 - atan($omega * 50e3 * 20e-12) * 180 / acos(-1))) < 0.05}
} -result 1

test size-loop-check "a unity gain under the settling bandwidth fails" -body {
    failure {sourb::amplifier::loop_check {tt {unity 30e3 phase 60}} 36.6e3 45}
} -result {the loop fails: tt: unity gain 30.0 kHz under the 36.6 kHz that settling needs}

test size-loop-phase "a phase margin under 45 degrees fails" -body {
    failure {sourb::amplifier::loop_check {tt {unity 50e3 phase 44.9}} 36.6e3 45}
} -result {the loop fails: tt: phase margin 44.9 degrees under 45}

# The layout rounding of sizes
test size-stack "L of 34 um becomes two units of 17 um, and 3.01 um rounds up to 3.05" -body {
    set settings {unit 20 length_grid 0.05}
    list [sourb::transistor::stack $settings 34] [sourb::transistor::stack $settings 3.01]
} -result {{34.0 2 17.0} {3.05 1 3.05}}

test size-fingers "41 um becomes ten fingers of 4.1 um, and a multiple of six is kept" -body {
    set settings {finger 5 width_grid 0.01}
    list [sourb::transistor::fingers $settings 41] [sourb::transistor::fingers $settings 41 6]
} -result {{41.0 10 4.1} {41.04 12 3.42}}

test size-bracket "an L outside the tables fails" -body {
    failure {sourb::transistor::bracket {0.5 1 2 100} 120}
} -result {L = 120 um lies outside the tables' lengths 0.5 to 100 um}

# Missing and garbled inputs
test size-nokit "the kit name nokit fails naming the kits there are" -body {
    failure {sourb::kit::load nokit}
} -match glob -result {unknown kit 'nokit': no kits/nokit.tcl (known: *sky130*)}

test size-nokit-command "bin/sourb size nokit exits with the same error" -body {
    set status [catch {exec [info nameofexecutable] [file join $root bin sourb] size nokit} message]
    list $status [string match "*unknown kit 'nokit'*" $message]
} -result {1 1}

test size-missing-fit "a build folder with no fit file fails naming it" -body {
    set saved $sourb::build
    set sourb::build [makeDirectory empty]
    try {
        failure {sourb::size::inputs [sourb::kit::load sky130]}
    } finally {
        set sourb::build $saved
    }
} -match glob -result {fit file */empty/sky130/fit.tcl is missing}

test size-garbled-fit "a fit file that does not read fails" -body {
    set saved $sourb::build
    set folder [makeDirectory garbled]
    file mkdir [file join $folder sky130]
    sourb::write [file join $folder sky130 fit.tcl] "dict set fit vg0 \{1.1\n"
    set sourb::build $folder
    try {
        failure {sourb::size::inputs [sourb::kit::load sky130]}
    } finally {
        set sourb::build $saved
    }
} -match glob -result {fit file */garbled/sky130/fit.tcl does not read: *}

test size-garbled-table "a gm/ID table with a garbled field fails naming its line" -body {
    sourb::transistor::forget
    failure {sourb::gmid::read [file join $cases size garbled.tab]}
} -match glob -result {*garbled.tab:14: '1.2e-12x' is not a finite number}

test size-missing-coefficient "a device with no mismatch coefficient fails" -body {
    failure {sourb::size::coefficient {kit sky130 mismatch {}} pfet_01v8}
} -result {mismatch file has no pfet_01v8: run bin/sourb gmid sky130}

# A cascode term in the budget (DR-28): fixed terms of 7 ppm/K and mismatch terms of
# 13.0 ppm/K per sigma, to which a cascode term adds in root sum of squares
proc cascode_terms {total} {
    set base [dict create input 8.0 e21 6.0 r1 [expr {sqrt(13.0 ** 2 - 8.0 ** 2 - 6.0 ** 2)}]]
    set rss [expr {($total - 7.0) / 3.3}]
    dict set base c21 [expr {sqrt($rss ** 2 - 13.0 ** 2)}]
    return $base
}

test size-budget-cascode-under "a cascode term that brings the sum to 49.99 ppm/K passes" -body {
    set result [sourb::size::budget {a2 0.5 residue 5.0 half_step 1.5} [cascode_terms 49.99] 50 3.3]
    format %.2f [dict get $result total]
} -result 49.99

test size-budget-cascode-past "a cascode term alone that brings the sum to 50.01 ppm/K fails" -body {
    set terms [cascode_terms 50.01]
    set without [sourb::size::budget {a2 0.5 residue 5.0 half_step 1.5} [dict remove $terms c21] 50 3.3]
    list [format %.2f [dict get $without total]] \
        [failure {sourb::size::budget {a2 0.5 residue 5.0 half_step 1.5} $terms 50 3.3}]
} -match glob -result {49.90 {the TC budget is 50.01 ppm/K*more than 50 ppm/K*}}

# The greatest gds/ID over the corners where a device works
proc states_of {values} {
    set states {}
    foreach {corner value} $values {
        dict set states $corner points mirror gds_id $value
    }
    return $states
}

test size-gds-worst-first "the greatest gds/ID over the corners is taken when it comes first" -body {
    sourb::size::worst [states_of {ss_cold_lowv 0.065 tt 0.033 ff_hot_lowv 0.016}] mirror gds_id
} -result {ss_cold_lowv 0.065}

test size-gds-worst-last "the greatest gds/ID over the corners is taken when it comes last" -body {
    sourb::size::worst [states_of {ff_hot_lowv 0.016 tt 0.033 ss_cold_lowv 0.065}] mirror gds_id
} -result {ss_cold_lowv 0.065}

test size-gds-worst-garbled "a garbled gds/ID at one corner fails" -body {
    failure {sourb::size::worst [states_of {tt 0.033 ss_cold_lowv 0.06x}] mirror gds_id}
} -result {gds_id of the mirror at ss_cold_lowv '0.06x' is not a number}

test size-gds-worst-missing "a corner without the device fails" -body {
    failure {sourb::size::worst [states_of {tt 0.033}] cascode gds_id}
} -result {corner tt has no gds_id of the cascode}

test size-gds-worst-empty "no corner at all fails" -body {
    failure {sourb::size::worst {} mirror gds_id}
} -result {no corner state holds the mirror}

# The working VDS of the devices from the node voltages and the VGS, worked out for
# VDD 1.8 V, V(A) 0.68 V, VGS of the diode 1.47 V, cascode 1.14 V, input 0.35 V, fold 1.15 V,
# load 0.77 V, bias 0.61 V and source diode 1.25 V
test size-drains "the mirror works at 0.33 V, the cascode at 0.79 V, the source at 0.32 V, the input pair at 1.15 V and the folded cascode at 0.71 V" -body {
    set points {}
    foreach {role vgs} {cascode 1.14 diode 1.47 bias 0.61 input 0.35 source_diode 1.25 fold 1.15 load 0.77} {
        dict set points $role vgs $vgs
    }
    set drains [sourb::amplifier::drains {va 0.68} $points 1.8]
    lmap role {mirror cascode source input bias fold load diode reference_cascode} {
        format %.2f [dict get $drains $role]
    }
} -result {0.33 0.79 0.32 1.15 0.33 0.71 0.77 1.47 0.86}

# The gds term of a cascoded mirror: the mirror's gds/ID times the cascode's gds/gm
test size-gds-term-cascode "gds/ID of 0.035 under a cascode at gds/ID 0.01 and gm/ID 12 gives 2.92e-05 /V" -body {
    set state [dict create points {mirror {gds_id 0.035} cascode {gds_id 0.01 gm_id 12.0}}]
    format %.3g [sourb::amplifier::gds_term $state]
} -result 2.92e-05

# The folded cascode's offset referred to the input: a source at gds/ID of 0.05 /V carrying
# 3.94 uA against an input device at gm/ID 26 and 3.15 uA gives 2.4 uV per mV of VT
test size-fold-ratio "a source at gds/ID 0.05 /V refers 1 mV of folded-cascode mismatch to 2.4 uV at the input" -body {
    set flows [dict create source 3.94e-6 input 3.15e-6]
    format %.2f [expr {1e3 * [sourb::size::fold_ratio 0.05 $flows 26.0]}]
} -result 2.41

# The area against its stretch row
test size-area-meets "a drawn area of 39999 um2 meets the 40000 um2 row" -body {
    sourb::size::area_verdict 39999 40000
} -result meets

test size-area-misses "a drawn area of 40001 um2 misses the 40000 um2 row" -body {
    sourb::size::area_verdict 40001 40000
} -result misses

test size-area-garbled "a garbled area fails" -body {
    failure {sourb::size::area_verdict 4000x 40000}
} -result {drawn area '4000x' um2 is not a positive number}

# The model's VBE1 - VBE2 against the ngspice operating point (DR-29)
test size-pair-inside "a model 19.9 uV from ngspice passes" -body {
    format %.1f [expr {1e6 * [sourb::size::pair_check 0.0544199 0.0544 20e-6]}]
} -result 19.9

test size-pair-inside-low "a model 19.9 uV below ngspice passes" -body {
    format %.1f [expr {1e6 * [sourb::size::pair_check 0.0543801 0.0544 20e-6]}]
} -result -19.9

test size-pair-past-high "a model 20.1 uV above ngspice fails" -body {
    failure {sourb::size::pair_check 0.0544201 0.0544 20e-6}
} -result {VBE1 - VBE2 of the model is 20.10 uV from ngspice's, more than 20.0 uV}

test size-pair-past-low "a model 20.1 uV below ngspice fails" -body {
    failure {sourb::size::pair_check 0.0543799 0.0544 20e-6}
} -result {VBE1 - VBE2 of the model is -20.10 uV from ngspice's, more than 20.0 uV}

test size-pair-garbled "a garbled ngspice figure fails" -body {
    failure {sourb::size::pair_check 0.0544 0.054x 20e-6}
} -result {VBE1 - VBE2 of the ngspice '0.054x' is not a number}

# Every unit current inside the range of the junction correction
proc solutions_of {args} {
    set solutions {}
    foreach {where iq1 iq2 iq3} $args {
        dict set solutions $where [dict create iq1 $iq1 iq2 $iq2 iq3 $iq3]
    }
    return $solutions
}

test size-coverage-first "the least and greatest unit currents are found when they come first" -body {
    sourb::size::coverage [solutions_of cold 0.5e-6 4.0e-7 1.2e-6 hot 1.1e-6 1.2e-6 1.9e-6] 8 {1e-8 1e-5}
} -result {{5e-8 Q2 cold} {1.9e-6 Q3 hot}}

test size-coverage-last "the least and greatest unit currents are found when they come last" -body {
    sourb::size::coverage [solutions_of hot 1.1e-6 1.2e-6 1.9e-6 cold 0.5e-6 4.0e-7 1.2e-6] 8 {1e-8 1e-5}
} -result {{5e-8 Q2 cold} {1.9e-6 Q3 hot}}

test size-coverage-below "a Q2 unit just under the table's 10 nA fails" -body {
    failure {sourb::size::coverage [solutions_of cold 0.5e-6 7.992e-8 1.9e-6] 8 {1e-8 1e-5}}
} -result {a Q2 unit carries 9.99e-09 A at cold, outside the 1e-08 to 1e-05 A that the junction correction covers}

test size-coverage-above "a Q3 unit just over the table's 10 uA fails" -body {
    failure {sourb::size::coverage [solutions_of hot 1.1e-6 1.2e-6 1.001e-5] 8 {1e-8 1e-5}}
} -result {a Q3 unit carries 1.001e-05 A at hot, outside the 1e-08 to 1e-05 A that the junction correction covers}

test size-coverage-inside-low "a Q2 unit just over the table's 10 nA passes" -body {
    sourb::size::coverage [solutions_of cold 0.5e-6 8.0008e-8 1.9e-6] 8 {1e-8 1e-5}
} -result {{1.0001e-8 Q2 cold} {1.9e-6 Q3 cold}}

test size-coverage-inside-high "a Q3 unit just under the table's 10 uA passes" -body {
    sourb::size::coverage [solutions_of hot 1.1e-6 1.2e-6 9.999e-6] 8 {1e-8 1e-5}
} -result {{1.5e-7 Q2 hot} {9.999e-6 Q3 hot}}

test size-coverage-garbled "a garbled current fails" -body {
    failure {sourb::size::coverage [solutions_of hot 1.1e-6x 1.2e-6 1.5e-6] 8 {1e-8 1e-5}}
} -result {the Q1 current at hot '1.1e-6x' is not a number}

test size-coverage-empty "no solution fails" -body {
    failure {sourb::size::coverage {} 8 {1e-8 1e-5}}
} -result {no solution holds the junction currents}

# Read the sizing of the build
set kit [sourb::kit::load sky130]
set inputs [sourb::size::inputs $kit]
set built [sourb::size::load [file join $sourb::build sky130 size.tcl] size "sizing file"]

# Hold the gds term of the mirrors within 1% of its last value, or 1e-7 /V, with the passes
# replaced by a list of the figures that each pass gives
foreach {label figures result} {
    inside-high {1e-5 2e-5 3e-5 4e-5 5e-5 5.0500e-5} {6 5e-5}
    past-high {1e-5 2e-5 3e-5 4e-5 5e-5 5.0510e-5} {the gds term does not settle: 0.0, 1e-5, 2e-5, 3e-5, 4e-5, 5e-5 /V}
    inside-low {1e-5 2e-5 3e-5 4e-5 5e-5 4.9510e-5} {6 5e-5}
    past-low {1e-5 2e-5 3e-5 4e-5 5e-5 4.9500e-5} {the gds term does not settle: 0.0, 1e-5, 2e-5, 3e-5, 4e-5, 5e-5 /V}
    floor-inside-high {5e-6 4e-6 3e-6 2e-6 1e-6 1.099e-6} {6 1e-6}
    floor-past-high {5e-6 4e-6 3e-6 2e-6 1e-6 1.101e-6} {the gds term does not settle: 0.0, 5e-6, 4e-6, 3e-6, 2e-6, 1e-6 /V}
    floor-inside-low {5e-6 4e-6 3e-6 2e-6 1e-6 0.901e-6} {6 1e-6}
    floor-past-low {5e-6 4e-6 3e-6 2e-6 1e-6 0.899e-6} {the gds term does not settle: 0.0, 5e-6, 4e-6, 3e-6, 2e-6, 1e-6 /V}
} {
    test size-gds-settle-$label "a sixth pass that gives [lindex $figures end] /V after [lindex $figures end-1] /V [expr {[string match *inside* $label] ? "settles" : "fails"}]" -body {
        set ::figures $figures
        replaced sourb::size::pass {inputs lambda} {
            dict create states {} counts [dict get $::built counts]
        } {
            replaced sourb::size::lambda {states} {
                set ::figures [lassign $::figures figure]
                return $figure
            } {
                catch {sourb::size::sized $::inputs} result
            }
        }
        if {![dict exists $result passes]} {
            return $result
        }
        puts "size: settled after [dict get $result passes] passes at [dict get $result design lambda] /V"
        list [dict get $result passes] [dict get $result design lambda]
    } -result $result
}

# Hold the slope of the curve within 2% of its closed form, with the closed form replaced
# by the model's slope over a factor
foreach {label offset} {inside-high 0.0199 past-high 0.0201 inside-low -0.0199 past-low -0.0201} {
    test size-hand-check-$label "a model slope [format %+.2f [expr {100 * $offset}]]% off the closed form [expr {[string match inside* $label] ? "passes" : "fails"}]" -setup {
        set saved $sourb::build
    } -body {
        set ::offset $offset
        set result [dict create counts [dict get $built counts] mid [sourb::size::mid 5] lambda [dict get $built lambda] \
            devices [dict get $built devices]]
        dict set result design [sourb::size::design $inputs [sourb::size::units $inputs sizing] [dict get $built counts] \
            [dict get $result mid] [list lambda [dict get $built lambda]]]
        set checks [dict create states {} compensation [dict get $built compensation]]
        set sourb::build [makeDirectory forecast]
        replaced sourb::size::hand_slope {design} {
            expr {[sourb::core::slope $design] / (1 + $::offset)}
        } {
            set forecast [sourb::size::forecast $inputs $result $checks $kit]
        }
        set hand [dict get $forecast hand]
        puts [format "size: slope %.4f uV/K from the curve, %.4f uV/K closed form, %+.3f%%" [expr {1e6 * [dict get $hand model]}] \
            [expr {1e6 * [dict get $hand hand]}] [expr {100 * ([dict get $hand model] / [dict get $hand hand] - 1)}]]
        expr {"the predicted slope disagrees with the closed form by more than 2%" in [dict get $forecast failing]}
    } -cleanup {
        set sourb::build $saved
        removeDirectory forecast
    } -result [expr {[string match inside* $label] ? 0 : 1}]
}

# The xti part of the IS shift against ngspice: a plain PNP card with the IS, NF, XTI and tref
# of the kit's card beside a copy with IS and XTI both raised by 1%, each unit fed 1 uA at its
# emitter with base and collector grounded. The first-order is_shift leaves out the -delta^2/2
# of ln(1 + delta), which is 1.6% of the shift at -40 C, where the xti part nearly cancels the
# IS part, and 0.2% at 125 C.
foreach {label celsius} {m40 -40 125 125} {
    test size-is-shift-ngspice-$label "is_shift of IS and XTI raised by 1% at $celsius C within 2% of ngspice" -body {
        set pnp_kit [sourb::kit::load sky130]
        set card [sourb::mismatch::pnp_card $pnp_kit]
        set delta 1e-2
        set is [dict get $card is_expression]
        set terms [format "nf=%s tnom=%s" [dict get $card nf] [dict get $card tnom_c]]
        set lines [list "* SOURB IS and XTI shift of a plain PNP card at $celsius C"]
        lappend lines {*}[sourb::kit::models $pnp_kit [sourb::kit::named $pnp_kit tt]]
        lappend lines [sourb::fit::options $pnp_kit] ".temp $celsius"
        lappend lines ".model plain pnp is={$is} xti=[dict get $card xti] $terms"
        lappend lines ".model moved pnp is={($is)*(1+$delta)} xti=[expr {[dict get $card xti] * (1 + $delta)}] $terms"
        lappend lines "i1 0 e1 dc 1e-6" "q1 0 0 e1 plain" "i2 0 e2 dc 1e-6" "q2 0 0 e2 moved"
        lappend lines ".control" "op" "let vbe_plain = v(e1)" "let vbe_moved = v(e2)" \
            "print vbe_plain vbe_moved" "quit" ".endc" ".end"
        set values [sourb::spice::run [makeDirectory is_shift_$label] [join $lines \n]\n {vbe_*} \
            [sourb::kit::init $pnp_kit]]
        set measured [expr {[dict get $values vbe_moved] - [dict get $values vbe_plain]}]
        set hand [sourb::mismatch::is_shift $delta [dict get $card nf] [dict get $card xti] \
            [sourb::model::kelvin [dict get $card tnom_c]] [sourb::model::kelvin $celsius]]
        puts [format "size: IS and XTI +1%% at %s C: ngspice %.3f uV, is_shift %.3f uV, %+.2f%%" $celsius \
            [expr {1e6 * $measured}] [expr {1e6 * $hand}] [expr {100 * ($measured / $hand - 1)}]]
        expr {abs($measured / $hand - 1) < 0.02}
    } -result 1
}

# Budget as the kit draws it

# Return terms {name {tc T slope T intercept 0}} with a PNP term of the given size
proc drawn_terms {pnp} {
    dict create input {tc 6.0 slope -6.0 intercept 0.001} e21 {tc 8.0 slope 8.0 intercept -0.001} \
        q1_is [list tc $pnp slope [expr {-$pnp}] intercept 0.002]
}

# Return the PNP term at which fixed + 3.3 sigma meets the limit plus a margin
proc drawn_edge {fixed margin} {
    expr {sqrt(((50.0 + $margin - $fixed) / 3.3) ** 2 - 36.0 - 64.0)}
}

test size-drawn-pnp-under "a PNP term that leaves the budget at 49.99 ppm/K closes" -body {
    set budget [sourb::budget::close [drawn_terms [drawn_edge 16.28 -0.01]] 16.28 50 3.3 40 1.0]
    puts [format "size: budget %.3f ppm/K, %s" [dict get $budget total] [dict get $budget verdict]]
    list [format %.2f [dict get $budget total]] [dict get $budget verdict]
} -result {49.99 closes}

test size-drawn-pnp-past "a PNP term that pushes the budget to 50.01 ppm/K misses" -body {
    set budget [sourb::budget::close [drawn_terms [drawn_edge 16.28 0.01]] 16.28 50 3.3 40 1.0]
    list [format %.2f [dict get $budget total]] [dict get $budget verdict]
} -result {50.01 misses}

test size-drawn-sigmas "the slope and intercept sigmas are root sums of squares of the terms" -body {
    set budget [sourb::budget::close [drawn_terms 12.0] 16.28 50 3.3 40 1.0]
    list [format %.4f [dict get $budget slope_sigma]] [format %.6f [dict get $budget intercept_sigma]]
} -result [list [format %.4f [expr {sqrt(36 + 64 + 144)}]] [format %.6f [expr {sqrt(6e-6)}]]]

test size-drawn-garbled "a garbled term fails" -body {
    failure {sourb::budget::close [dict create input {tc 6.0 slope x intercept 0}] 16.28 50 3.3 40 1.0}
} -result "term input has slope 'x', not a number"

test size-drawn-odds "the odds of 40 of 40 are erf(room / (sigma sqrt 2)) to the 40th, by hand at one point" -body {
    # A room of exactly two sigmas passes one sample with 0.954500, and 40 with 0.954500^40 = 0.15527
    set odds [sourb::budget::odds 10.0 20.0 50.0 40]
    puts [format "size: odds %.5f" $odds]
    list [format %.4f [sourb::budget::odds 10.0 20.0 50.0 1]] [format %.4f $odds] \
        [format %.4f [sourb::budget::odds 10.0 40.0 50.0 40]]
} -result {0.9545 0.1553 0.0000}

test size-drawn-no-room "a fixed part past the limit leaves odds of 0" -body {
    sourb::budget::odds 50.5 20.0 50.0 40
} -result 0.0

test size-parabola "the parabola through three points is found in any order" -body {
    set points {{-1 6.0} {0 3.0} {2 9.0}}
    set forward [sourb::budget::parabola $points]
    set backward [sourb::budget::parabola [lreverse $points]]
    list [lmap value $forward {format %.6f $value}] [lmap value $backward {format %.6f $value}]
} -result {{3.000000 -1.000000 2.000000} {3.000000 -1.000000 2.000000}}

test size-parabola-shared "a parabola through two points at one abscissa fails" -body {
    failure {sourb::budget::parabola {{1 1.0} {1 2.0} {3 1.0}}}
} -result "the parabola's points share an abscissa"

test size-three-line "a straight line of 10 uV/K gives 27.778 ppm/K and its own 0 K intercept" -body {
    set values [lmap celsius {-40 27 125} {expr {0.597 + 10e-6 * ($celsius + 273.15)}}]
    set three [sourb::budget::three $values 0.6]
    list [format %.3f [dict get $three slope]] [format %.6f [dict get $three intercept]]
} -result {16.667 0.597000}

test size-is-offset "an IS and XTI move of 1% drawn jointly shifts VBE in the solver as is_shift does, which ngspice holds, at -40 and 125 C" -body {
    set constants {nf 1.0009 xti 5.0 tnom 303.15 draws joint}
    set design [dict create junction [dict create kq $kq] pnp [dict create tnom 303.15 \
        q1 [sourb::budget::coefficients is 0.01 $constants]]]
    lmap celsius {-40 125} {
        set temp [expr {$celsius + 273.15}]
        set hand [expr {-1.0009 * $kq * $temp * 0.01 * (1 + 5.0 * log($temp / 303.15))}]
        set shift [sourb::mismatch::is_shift 0.01 1.0009 5.0 303.15 $temp]
        list [format %.4f [expr {[sourb::core::offset $design q1 $temp] / $hand}]] \
            [format %.4f [expr {[sourb::core::offset $design q1 $temp] / $shift}]]
    }
} -result {{1.0000 1.0000} {1.0000 1.0000}}

test size-is-offset-separate "drawn apart, IS moves VBE by -NF kT/q delta and XTI by -NF kT/q delta XTI ln(T/Tnom)" -body {
    set constants {nf 1.0009 xti 5.0 tnom 303.15 draws separate}
    set design [dict create junction [dict create kq $kq] pnp [dict create tnom 303.15 \
        q1 [sourb::budget::coefficients is 0.01 $constants] q3 [sourb::budget::coefficients xti 0.01 $constants]]]
    lmap celsius {-40 125} {
        set temp [expr {$celsius + 273.15}]
        set plain [expr {-1.0009 * $kq * $temp * 0.01}]
        list [format %.4f [expr {[sourb::core::offset $design q1 $temp] / $plain}]] \
            [format %.4f [expr {[sourb::core::offset $design q3 $temp] / ($plain * 5.0 * log($temp / 303.15))}]]
    }
} -result {{1.0000 1.0000} {1.0000 1.0000}}

test size-beta-offset "a beta move follows NF kT/q delta IB/IE through the three tabled temperatures" -body {
    set constants {nf 1.0 xti 5.0 tnom 303.15 draws joint}
    set table {-40 {5e-7 0.79 0.102 0.011} 27 {6e-7 0.67 0.066 0.006} 125 {8e-7 0.48 0.040 0.003}}
    set design [dict create junction [dict create kq $kq] pnp [dict create tnom 303.15 \
        q3 [sourb::budget::coefficients beta 0.025 $constants $table]]]
    lmap {celsius entry} $table {
        set temp [expr {$celsius + 273.15}]
        format %.4f [expr {[sourb::core::offset $design q3 $temp] / ($kq * $temp * 0.025 * [lindex $entry 2])}]
    }
} -result {1.0000 1.0000 1.0000}

test size-bf-ise-offset "drawn apart, BF moves the part of IB/IE that is not ISE's and ISE its own part" -body {
    set constants {nf 1.0 xti 5.0 tnom 303.15 draws separate}
    set table {-40 {5e-7 0.79 0.102 0.011} 27 {6e-7 0.67 0.066 0.006} 125 {8e-7 0.48 0.040 0.003}}
    set design [dict create junction [dict create kq $kq] pnp [dict create tnom 303.15 \
        q1 [sourb::budget::coefficients bf 0.025 $constants $table] q2 [sourb::budget::coefficients ise 0.025 $constants $table]]]
    lmap {celsius entry} $table {
        set temp [expr {$celsius + 273.15}]
        set bf [sourb::mismatch::beta_shift 0.025 1.0 [expr {[lindex $entry 2] - [lindex $entry 3]}] $temp]
        set ise [sourb::mismatch::beta_shift 0.025 1.0 [lindex $entry 3] $temp]
        list [format %.4f [expr {[sourb::core::offset $design q1 $temp] / $bf}]] \
            [format %.4f [expr {[sourb::core::offset $design q2 $temp] / $ise}]]
    }
} -result {{1.0000 1.0000} {1.0000 1.0000} {1.0000 1.0000}}

test size-pnp-kinds "drawn apart the budget takes IS, XTI, BF and ISE, drawn jointly IS and beta" -body {
    list [dict keys [sourb::budget::kinds {draws separate}]] [dict keys [sourb::budget::kinds {draws joint}]]
} -result {{is xti bf ise} {is beta}}

test size-offset-none "a device with no offset reads 0 V" -body {
    sourb::core::offset [dict create junction [dict create kq $kq] pnp {tnom 303.15}] q2 300.0
} -result 0.0

test size-pnp-constants-garbled "a garbled PNP sigma in the mismatch file fails" -body {
    failure {sourb::budget::constants [dict create kit sky130 mismatch [dict create pnp \
        {sigma_is 0.2% sigma_bf 0.0249 nf 1.0 xti 5.0 tnom_c 30 ise 1e-15 ne 1.64 eg 1.125 xtb 1.692 draws separate}]]}
} -result "mismatch file: pnp sigma_is is missing or not a number"

test size-pnp-constants-missing "a mismatch file with no PNP entry fails naming the step" -body {
    failure {sourb::budget::constants [dict create kit sky130 mismatch {}]}
} -result "mismatch file has no pnp entry: run bin/sourb gmid sky130"

test size-nominal-read "the simulated nominal is read from the draft's run" -body {
    dict get [sourb::budget::figures [file join $cases size nominal good] flat] tc_ppm
} -result 16.2828

test size-nominal-missing "a simulated nominal with no slope fails" -body {
    string match "ngspice printed no value for 'slope_ppm'*" \
        [failure {sourb::budget::figures [file join $cases size nominal missing] flat}]
} -result 1

test size-nominal-garbled "a garbled simulated nominal fails" -body {
    string match "ngspice printed tc_ppm = 'nan'*" \
        [failure {sourb::budget::figures [file join $cases size nominal garbled] flat}]
} -result 1

foreach {label tool} {inside-high 11.98 past-high 12.02 inside-low 8.02 past-low 7.98} {
    test size-sensitivity-$label "a sensitivity of $tool against 10.0 ppm/K of its second run" -body {
        set status [catch {sourb::budget::compare q1_is $tool 10.0} message]
        puts "size: $message"
        set status
    } -result [expr {[string match inside* $label] ? 0 : 1}]
}

test size-sensitivity-sign "a sensitivity of the other sign fails" -body {
    catch {sourb::budget::compare e21 -10.0 10.0}
} -result 1

test size-sensitivity-garbled "a garbled second run fails" -body {
    failure {sourb::budget::compare e21 10.0 nan}
} -result "e21: the second run's sensitivity 'nan' is not a number"

test size-verdict-agrees "a sensitivity within 20% of its second run agrees, and one past it misses" -body {
    list [lindex [sourb::budget::verdict e21 6.42 5.74 1 1.0] 0] [lindex [sourb::budget::verdict fold 0.51 1.36 0 1.0] 0]
} -result {agrees misses}

test size-verdict-magnitude "a referred term of the other sign agrees in magnitude, a signed one misses" -body {
    list [lindex [sourb::budget::verdict c21 1.2 -1.27 0 1.0] 0] [lindex [sourb::budget::verdict e21 1.2 -1.27 1 1.0] 0]
} -result {agrees misses}

test size-verdict-floor "two figures under the floor are not compared, one over it is" -body {
    list [lindex [sourb::budget::verdict c31 -0.36 0.72 1 1.0] 0] [lindex [sourb::budget::verdict c31 -0.36 1.01 1 1.0] 0]
} -result {{both under 1.0} misses}

test size-verdict-left-out "a group with no term passes under the floor and fails over it" -body {
    list [sourb::budget::verdict bias "" -0.99 0 1.0] [sourb::budget::verdict bias "" 1.01 0 1.0]
} -result {{{under 1.0} {} {}} {{over 1.0} {} {bias: the budget has no term, and its second run moves the slope by +1.010 ppm/K}}}

test size-verdict-garbled "a garbled second run fails" -body {
    failure {sourb::budget::verdict e21 6.42 x 1 1.0}
} -result "e21: the second run's sensitivity 'x' is not a number"

test size-codes "the second runs' codes lie spread codes either side of the chosen code, inside the trim" -body {
    list [sourb::budget::codes {trim_code 18} 3 5] [sourb::budget::codes {trim_code 1} 3 5] [sourb::budget::codes {trim_code 30} 3 5]
} -result {{15 21} {0 6} {25 31}}

# The sizing's own checks of each sensitivity against its second run, as the last build wrote them
set built [file join $root build sky130 size.tcl]
foreach term {input source load fold e21 e31 e41 c21 c31 c41 rout r1 r4 q1_is q1_xti q1_bf q1_ise q2_is q2_xti q2_bf q2_ise
        q3_is q3_xti q3_bf q3_ise bias tail_copy cascode_bias source_bias switches} {
    test size-sensitivity-check-$term "the sizing's $term sensitivity agrees with its second run, or both lie under 1 ppm/K" -body {
        set checks [dict get [sourb::size::load $built size "sizing file"] checks]
        set row [dict get $checks $term]
        puts [format "size: %s tool %s, second run %+.3f ppm/K, %s" $term [dict get $row tool] [dict get $row simulated] \
            [dict get $row verdict]]
        expr {[dict get $row verdict] in {agrees "both under 1.0" "under 1.0"}}
    } -result 1
}

cleanupTests
