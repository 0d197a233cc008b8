# Sizing step

namespace eval sourb::size {
    # Keys of the kit's sizing input
    variable keys {current window units a2_error tc_limit sigma bits corners settle phase_margin
        amplifier devices finger width_grid length_grid saturation cox capacitor resistor_mismatch spare switch narrowest
        sampled}

    # Relative steps of the mismatch terms for their sensitivities
    variable steps {vos 1e-3 e21 1e-3 e31 1e-3 e41 1e-3 rout 1e-3 r1 1e-3 r4 1e-3}

    # Largest difference of the model's VBE1 - VBE2 from an ngspice operating point, V
    variable pair_limit 20e-6

    # Sensitivity that each budget term takes
    variable senses {input vos source vos load vos fold vos e21 e21 e31 e31 e41 e41 c21 e21 c31 e31 c41 e41
        rout rout r1 r1 r4 r4}
}

# Return the kit's sizing input with the nominal output and emitter ratio of its design
proc sourb::size::settings {kit} {
    variable keys
    foreach section {design size} {
        if {![dict exists $kit $section]} {
            error "kit [dict get $kit name] has no $section section"
        }
    }
    set settings [dict get $kit size]
    foreach key $keys {
        if {![dict exists $settings $key]} {
            error "the size section of kit [dict get $kit name] has no $key"
        }
    }
    dict set settings vref [dict get $kit design vref]
    dict set settings n [ratio [dict get $kit design emitter_ratio]]
    foreach key {current window a2_error tc_limit sigma vref} {
        set value [dict get $settings $key]
        if {![sourb::finite $value] || $value <= 0} {
            error "sizing input $key '$value' is not a positive number"
        }
    }
    return $settings
}

# Return the emitter ratio, failing on a garbled value or one of 1 or less, where ln N
# would leave no PTAT voltage
proc sourb::size::ratio {n} {
    if {![string is integer -strict $n]} {
        error "emitter ratio N = '$n' is not a whole number"
    }
    if {$n <= 1} {
        error "emitter ratio N = $n leaves no PTAT voltage (ln N = [format %.3g [expr {log(max($n, 1e-300))}]]), a garbled sizing input"
    }
    return $n
}

# Read a generated file of `dict set NAME ...` lines in a safe interpreter
proc sourb::size::load {file name what} {
    set text [sourb::text $file $what]
    if {[catch {sourb::evaluate $text $name} value]} {
        error "$what $file does not read: $value"
    }
    return $value
}

# Return everything that the sizing reads for a kit
proc sourb::size::inputs {kit} {
    set name [dict get $kit name]
    set settings [settings $kit]
    set base [file join $sourb::build $name]
    set fit [load [file join $base fit.tcl] fit "fit file"]
    foreach key {vg0 eta junction units} {
        if {![dict exists $fit $key]} {
            error "fit file [file join $base fit.tcl] has no $key: run bin/sourb fit $name"
        }
    }
    set mismatch [load [file join $base mismatch.tcl] mismatch "mismatch file"]
    set tables [dict create folder [file join $base gmid] lengths [dict get $kit gmid lengths] \
        unit [dict get $kit gmid unit]]
    sourb::transistor::forget
    dict set settings unit [dict get $kit gmid unit]
    dict set settings current_fit [dict get $kit fit current]
    set correction [sourb::fit::correction $fit]
    if {$correction eq ""} {
        error "fit file [file join $base fit.tcl] has no junction correction over the emitter current: run bin/sourb fit $name"
    }
    set junction [sourb::core::junction [dict get $fit vg0] [dict get $fit eta] [dict get $fit junction m0 vbe_tr] \
        [dict get $settings current_fit] $sourb::core::tr $correction]
    return [dict create kit $name settings $settings fit $fit mismatch $mismatch tables $tables \
        corners [sourb::kit::corners $kit] junction $junction range [dict get $correction range]]
}

# Return the junction of the fit: the mean Vg0 and eta with VBE at 27 C of the m = 0 sweep,
# and the correction over the emitter current
proc sourb::size::junction {inputs} {
    return [dict get $inputs junction]
}

# Return the unit resistors {body {r27 tc1 tc2} trim {...}} of one set: sizing (the
# continuous resistance with the micro-binned tc), micro, flat, or stated (the continuous
# resistance with the tc that the continuous model states)
proc sourb::size::units {inputs set} {
    set fit [dict get $inputs fit]
    set units {}
    dict for {role unit} [dict get $inputs settings units] {
        if {![dict exists $fit units $unit]} {
            error "fit file has no resistor unit $unit for $role: run bin/sourb fit [dict get $inputs kit]"
        }
        set entry [dict get $fit units $unit]
        sourb::need $entry {micro flat} "the fit of resistor unit $unit"
        set flat [dict get $entry flat r27]
        switch -- $set {
            sizing {set tc [list [dict get $entry micro tc1] [dict get $entry micro tc2]]}
            micro {
                set flat [dict get $entry micro r27]
                set tc [list [dict get $entry micro tc1] [dict get $entry micro tc2]]
            }
            flat {set tc [list [dict get $entry flat tc1] [dict get $entry flat tc2]]}
            stated {set tc [list [dict get $fit stated tc1] [dict get $fit stated tc2]]}
            default {error "resistor set '$set' is not sizing, micro, flat or stated"}
        }
        dict set units $role [list $flat {*}$tc]
    }
    return $units
}

# Return a resistor of a count of units
proc sourb::size::series {unit count} {
    lassign $unit r27 tc1 tc2
    return [list [expr {$count * $r27}] $tc1 $tc2]
}

# Return the PTAT members at a trim code: R_PTAT and every shunt whose bit is set, the
# shunt of bit k holding msb x 2^(bits - 1 - k) trim units
proc sourb::size::members {units counts code} {
    set bits [dict get $counts bits]
    set members [list [series [dict get $units body] [dict get $counts ptat]]]
    if {[dict exists $counts fixed] && [dict get $counts fixed] > 0} {
        lappend members [series [dict get $units trim] [dict get $counts fixed]]
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        if {($code >> $bit) & 1} {
            lappend members [series [dict get $units trim] [expr {[dict get $counts msb] << ($bits - 1 - $bit)}]]
        }
    }
    return $members
}

# Return the core design of a set of unit counts at a trim code
proc sourb::size::design {inputs units counts code {extra {}}} {
    set design [dict create n [dict get $inputs settings n] junction [junction $inputs] \
        r1a [series [dict get $units body] [dict get $counts r1]] \
        r1b [series [dict get $units body] [dict get $counts r1]] \
        r4a [series [dict get $units body] [dict get $counts r4]] \
        r4b [series [dict get $units body] [dict get $counts r4]] \
        rout [series [dict get $units body] [dict get $counts rout]] \
        ptat [members $units $counts $code]]
    return [sourb::core::complete [dict merge $design $extra]]
}

# Return the mid-code of a trim of some bits
proc sourb::size::mid {bits} {
    return [expr {1 << ($bits - 1)}]
}

# Scale one resistor of a design by a factor
proc sourb::size::stretch {design key factor} {
    lassign [dict get $design $key] r27 tc1 tc2
    dict set design $key [list [expr {$r27 * $factor}] $tc1 $tc2]
    return $design
}

# Apply one mismatch term of a relative or absolute size to a design
proc sourb::size::perturb {design term size} {
    switch -- $term {
        vos {dict set design vos $size}
        e21 {dict set design e21 $size}
        e31 {dict set design e31 $size}
        e41 {dict set design e41 $size}
        rout {set design [stretch $design rout [expr {1 + $size}]]}
        r1 {
            set design [stretch $design r1a [expr {1 - $size / 2}]]
            set design [stretch $design r1b [expr {1 + $size / 2}]]
        }
        r4 {
            set design [stretch $design r4a [expr {1 - $size / 2}]]
            set design [stretch $design r4b [expr {1 + $size / 2}]]
        }
        default {error "mismatch term '$term' is not known"}
    }
    return $design
}

# Return the offset-referred error of 1 mV against the PTAT voltage (kT/q) ln N at 27 C
proc sourb::size::offset_error {n} {
    set n [ratio $n]
    return [expr {1e-3 / ($sourb::model::kq * $sourb::core::tr * log($n))}]
}

# Check the A2 error of whole resistor units against its limit
proc sourb::size::a2_check {wanted units_out units_r1 limit} {
    set error [expr {double($units_out) / $units_r1 / $wanted - 1}]
    if {abs($error) > $limit} {
        error [format "A2 = %d/%d = %.6f is %.4f%% off the wanted %.6f, more than %.3f%%" \
            $units_out $units_r1 [expr {double($units_out) / $units_r1}] [expr {100 * $error}] $wanted [expr {100 * $limit}]]
    }
    return $error
}

# Hold the fixed TC terms and the mismatch terms per sigma against the limit: the fixed
# terms plus sigma times the root sum of squares. Return the sums and the largest term.
proc sourb::size::budget {fixed terms limit sigma} {
    set sum 0.0
    dict for {name value} $fixed {
        if {![sourb::finite $value] || $value < 0} {
            error "fixed TC term $name '$value' is not a number of 0 or more"
        }
        set sum [expr {$sum + $value}]
    }
    if {$sum >= $limit} {
        error [format "the fixed terms (%s) sum to %.2f ppm/K and leave no room under %g ppm/K" \
            [join [lmap {name value} $fixed {format "%s %.2f" $name $value}] ", "] $sum $limit]
    }
    set squares 0.0
    set largest ""
    dict for {name value} $terms {
        if {![sourb::finite $value] || $value < 0} {
            error "mismatch TC term $name '$value' is not a number of 0 or more"
        }
        set squares [expr {$squares + $value * $value}]
        if {$largest eq "" || $value > [dict get $terms $largest]} {
            set largest $name
        }
    }
    set rss [expr {sqrt($squares)}]
    set total [expr {$sum + $sigma * $rss}]
    set result [dict create fixed $sum rss $rss total $total largest $largest \
        room [expr {($limit - $sum) / $sigma}]]
    if {$total > $limit} {
        error [format "the TC budget is %.2f ppm/K (fixed %.2f + %g x %.2f), more than %g ppm/K; largest term %s" \
            $total $sum $sigma $rss $limit $largest]
    }
    return $result
}

# Share a room per sigma among matched variables, each {coefficient weight} with a term of
# coefficient / sqrt(area), so that the weighted area is least. A variable of a fixed area
# takes its term out of the room first. Return the areas.
proc sourb::size::allocate {variables room {fixed {}}} {
    if {$room <= 0} {
        error "no room is left for the matched devices"
    }
    set squares [expr {$room * $room}]
    set areas {}
    dict for {name area} $fixed {
        lassign [dict get $variables $name] coefficient weight
        set squares [expr {$squares - $coefficient * $coefficient / $area}]
        dict set areas $name $area
    }
    if {$squares <= 0} {
        error [format "the fixed areas (%s) fill the room of %.2f ppm/K per sigma" \
            [join [lmap {name area} $fixed {format "%s %.0f um2" $name $area}] ", "] $room]
    }
    set sum 0.0
    dict for {name entry} $variables {
        if {[dict exists $fixed $name]} {
            continue
        }
        lassign $entry coefficient weight
        set sum [expr {$sum + $coefficient * sqrt($weight)}]
    }
    dict for {name entry} $variables {
        if {[dict exists $fixed $name]} {
            continue
        }
        lassign $entry coefficient weight
        dict set areas $name [expr {$coefficient * $sum / ($squares * sqrt($weight))}]
    }
    return $areas
}

# Return the textbook R1/R4 that cancels the ln T terms at 27 C from eta and the current
# exponents of Q1 and Q3, (eta - m1)/(m1 - m3)
proc sourb::size::textbook {eta m1 m3} {
    if {$m1 <= $m3} {
        error "Q1's current exponent $m1 is not above Q3's $m3, so R4 cannot cancel the ln T terms"
    }
    return [expr {($eta - $m1) / ($m1 - $m3)}]
}

# Return the box TC of a continuous core after an exact trim, with R_OUT for the nominal
# output at the level of zero slope
proc sourb::size::residue {design nominal} {
    set design [sourb::core::level $design]
    lassign [dict get $design rout] - tc1 tc2
    dict set design rout [list [output $design $nominal] $tc1 $tc2]
    return [sourb::model::box [sourb::core::curve [sourb::core::trim $design $nominal]] $nominal]
}

# Return the R1/R4 between two bounds where the trimmed box TC is least, by golden section
proc sourb::size::curvature {design nominal low high} {
    set r1 [lindex [dict get $design r1a] 0]
    set cost [list apply {{design nominal r1 rho} {
        lassign [dict get $design r4a] - tc1 tc2
        dict set design r4a [list [expr {$r1 / $rho}] $tc1 $tc2]
        dict set design r4b [list [expr {$r1 / $rho}] $tc1 $tc2]
        sourb::size::residue $design $nominal
    }} $design $nominal $r1]
    set golden [expr {(sqrt(5.0) - 1) / 2}]
    set a $low
    set b $high
    set c [expr {$b - $golden * ($b - $a)}]
    set d [expr {$a + $golden * ($b - $a)}]
    set fc [{*}$cost $c]
    set fd [{*}$cost $d]
    while {$b - $a > 1e-3 * $a} {
        if {$fc < $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $golden * ($b - $a)}]
            set fc [{*}$cost $c]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $golden * ($b - $a)}]
            set fd [{*}$cost $d]
        }
    }
    return [expr {($a + $b) / 2}]
}

# Size the continuous core: R1 for the branch current, R1/R4 where the trimmed curve is
# flattest starting from the textbook ratio, the PTAT conductance for zero slope and R_OUT
# for the nominal output
proc sourb::size::continuous {inputs lambda} {
    set settings [dict get $inputs settings]
    set units [units $inputs sizing]
    set body [lindex [dict get $units body] 0]
    set current [dict get $settings current]
    set nominal [dict get $settings vref]
    set eta [dict get $inputs fit eta]
    set r1 [expr {0.55 / $current}]
    set a1 10.0
    set rho [expr {$eta - 1}]

    # Settle R1 and the textbook ratio together
    for {set round 0} {$round < 3} {incr round} {
        for {set step 0} {$step < 40} {incr step} {
            set counts [dict create r1 [expr {$r1 / $body}] r4 [expr {$r1 / $rho / $body}] \
                rout [expr {$r1 / 2 / $body}] ptat [expr {$r1 / $a1 / $body}] msb 1 bits 0]
            set design [sourb::core::level [design $inputs $units $counts 0 [list lambda $lambda]]]
            set a1 [sourb::core::a1 $design]
            set m1 [sourb::core::exponent $design iq1]
            set m3 [sourb::core::exponent $design iq3]
            set ratio [expr {[dict get [sourb::core::solve $design 27.0] ia] / $current}]
            set r1 [expr {$r1 * $ratio}]
            if {$round == 0} {
                set next [textbook $eta $m1 $m3]
                set done [expr {abs($ratio - 1) < 1e-9 && abs($next - $rho) < 1e-9 * $rho}]
                set rho $next
            } else {
                set done [expr {abs($ratio - 1) < 1e-9}]
            }
            if {$done} {
                break
            }
        }
        if {!$done} {
            error "R1 and R1/R4 do not settle for [format %.3g $current] A"
        }
        if {$round == 0} {
            set book $rho
            set book_residue [residue $design $nominal]
        }
        set rho [curvature $design $nominal [expr {$book / 2}] [expr {$book * 3}]]
    }
    set design [sourb::core::level [design $inputs $units [dict create r1 [expr {$r1 / $body}] \
        r4 [expr {$r1 / $rho / $body}] rout [expr {$r1 / 2 / $body}] ptat [expr {$r1 / $a1 / $body}] msb 1 bits 0] \
        0 [list lambda $lambda]]]
    return [dict create r1 $r1 rho $rho a1 [sourb::core::a1 $design] m1 $m1 m3 $m3 textbook $book \
        textbook_residue $book_residue residue [residue $design $nominal] design $design]
}

# Return R_OUT for the nominal output at 27 C of a levelled design
proc sourb::size::output {design nominal} {
    set solution [sourb::core::solve $design 27.0]
    set lambda [dict get $design lambda]
    set needed [expr {$nominal / (1 - $lambda * $nominal)}]
    return [expr {$needed / ([dict get $solution gate] * (1 + [dict get $design e31]))}]
}

# Choose the unit counts of R1, R4 and R_OUT within the window of the branch current as a
# rational approximation of A2: the count of R1 nearest the nominal current whose A2 error
# is within half the limit, or else the least error. Fail when A2 is off by more than the limit.
proc sourb::size::quantize {inputs core lambda} {
    set settings [dict get $inputs settings]
    set units [units $inputs sizing]
    set body [lindex [dict get $units body] 0]
    set window [dict get $settings window]
    set nominal [dict get $settings vref]
    set limit [dict get $settings a2_error]
    set r1 [dict get $core r1]
    set rho [dict get $core rho]
    set a1 [dict get $core a1]
    set first [expr {int(ceil($r1 / (1 + $window) / $body))}]
    set last [expr {int(floor($r1 / (1 - $window) / $body))}]
    set candidates {}
    for {set count $first} {$count <= $last} {incr count} {
        set counts [dict create r1 $count r4 [expr {max(1, round($count / $rho))}] rout 1 \
            ptat [expr {$count / $a1}] msb 1 bits 0]
        set design [sourb::core::level [design $inputs $units $counts 0 [list lambda $lambda]]]
        set wanted [expr {[output $design $nominal] / ($count * $body)}]
        set out [expr {round($wanted * $count)}]
        set error [expr {double($out) / $count / $wanted - 1}]
        lappend candidates [list [expr {abs($count * $body / $r1 - 1)}] \
            [dict create r1 $count r4 [dict get $counts r4] rout $out wanted $wanted error $error \
            conductance [sourb::core::conductance $design] window [list $first $last]]]
    }
    if {![llength $candidates]} {
        error "no whole number of units of [format %.1f $body] Ohm lies within the window of R1"
    }
    set best ""
    set candidates [lmap pair [lsort -real -index 0 $candidates] {lindex $pair 1}]
    foreach candidate $candidates {
        if {abs([dict get $candidate error]) <= $limit / 2} {
            set best $candidate
            break
        }
    }
    if {$best eq ""} {
        set best [lindex [lsort -command {apply {{a b} {
            expr {abs([dict get $a error]) < abs([dict get $b error]) ? -1 : 1}
        }}} $candidates] 0]
    }
    a2_check [dict get $best wanted] [dict get $best rout] [dict get $best r1] $limit
    return $best
}

# Place R_PTAT, a fixed shunt and the binary shunts so that the mid-code holds the exact
# PTAT conductance, and code 0 and the top code reach a relative range each way with the
# smallest step. The shunt of the top bit takes msb trim units and each lower bit twice
# as many. R_PTAT alone moves its conductance in steps of one body unit, several percent, so the
# fixed shunt of trim units makes up the rest of the conductance at code 0.
proc sourb::size::shunts {units conductance range bits} {
    set body [lindex [dict get $units body] 0]
    set trim [lindex [dict get $units trim] 0]
    set mid [mid $bits]
    set top [expr {(1 << $bits) - 1}]
    if {$range <= 0 || $range >= 0.5} {
        error "trim range [format %.4g $range] is not between 0 and 0.5"
    }
    set msb [expr {max(1, int(floor(($top - $mid) / ($range * $mid * $conductance * $trim))))}]
    set step [expr {1.0 / ($mid * $msb * $trim)}]
    set base [expr {$conductance - $mid * $step}]
    set ptat [expr {int(ceil(1.0 / ($base * $body) - 1e-12))}]
    set left [expr {$base - 1.0 / ($ptat * $body)}]
    set fixed [expr {$left * $trim > 1e-3 ? round(1.0 / ($left * $trim)) : 0}]
    set counts [dict create ptat $ptat fixed $fixed msb $msb bits $bits]
    set low [expr {1.0 / ($ptat * $body) + ($fixed ? 1.0 / ($fixed * $trim) : 0.0)}]
    dict set counts step [expr {$step / $conductance}]
    dict set counts mid_error [expr {($low + $mid * $step) / $conductance - 1}]
    dict set counts low [expr {$low / $conductance - 1}]
    dict set counts high [expr {($low + $top * $step) / $conductance - 1}]
    dict set counts multiples [lmap units [shunt_units $msb $bits] {
        expr {$units * $trim / ($ptat * $body)}
    }]
    return $counts
}

# Return the trim units of each shunt from the top bit down, twice as many each bit lower
proc sourb::size::shunt_units {msb bits} {
    set list {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend list [expr {$msb << $bit}]
    }
    return $list
}

# Return the sensitivities of a design at a code: the TC after an exact trim and the
# untrimmed output at 27 C, each per unit of every mismatch term, and of the PTAT
# conductance
proc sourb::size::sensitivities {design nominal} {
    variable steps
    set trimmed [sourb::core::trim $design $nominal]
    set base [sourb::core::value $design 27.0]
    set result {}
    dict for {term step} $steps {
        set changed [perturb $design $term $step]
        set value [expr {([sourb::core::value $changed 27.0] - $base) / $base / $step}]
        set tc [expr {[sourb::core::difference [sourb::core::trim $changed $nominal] $trimmed $nominal] / $step}]
        dict set result $term [dict create tc $tc value $value]
    }
    set changed $design
    dict set changed scale [expr {[dict get $design scale] * 1.001}]
    dict set result ptat value [expr {([sourb::core::value $changed 27.0] - $base) / $base / 1e-3}]
    return $result
}

# Return the TC of a fixed error: a relative change of R_OUT or of the PTAT conductance,
# after an exact trim for the first and as it stands for the second
proc sourb::size::fixed_tc {design nominal term size} {
    set trimmed [sourb::core::trim $design $nominal]
    switch -- $term {
        rout {
            set changed [sourb::core::trim [stretch $design rout [expr {1 + $size}]] $nominal]
        }
        ptat {
            set changed $trimmed
            dict set changed scale [expr {[dict get $trimmed scale] * (1 + $size)}]
        }
        default {error "fixed term '$term' is not rout or ptat"}
    }
    return [sourb::core::difference $changed $trimmed $nominal]
}

# Return a design at a corner: every resistor scaled by the corner's factor and every VBE
# moved by its shift
proc sourb::size::shifted {design factor shift} {
    foreach key {r1a r1b r4a r4b rout} {
        set design [stretch $design $key $factor]
    }
    dict set design ptat [lmap member [dict get $design ptat] {
        lreplace $member 0 0 [expr {[lindex $member 0] * $factor}]
    }]
    dict set design shift $shift
    return $design
}

# Return the largest relative change of Vref at 27 C over every pairing of the stated
# junction and resistor shifts of the corners, untrimmed
proc sourb::size::corner_spread {design corners} {
    set base [sourb::core::value $design 27.0]
    set largest 0.0
    dict for {process shift} [dict get $corners vbe] {
        dict for {res factor} [dict get $corners res] {
            set changed [shifted $design $factor $shift]
            set change [expr {abs([sourb::core::value $changed 27.0] / $base - 1)}]
            set largest [expr {max($largest, $change)}]
        }
    }
    return $largest
}

# Return a Pelgrom coefficient of the mismatch file in V um or as a fraction times um
proc sourb::size::coefficient {inputs device} {
    set mismatch [dict get $inputs mismatch]
    if {![dict exists $mismatch $device]} {
        error "mismatch file has no $device: run bin/sourb gmid [dict get $inputs kit]"
    }
    set entry [dict get $mismatch $device]
    foreach {key scale} {avt_sizing_mv_um 1e-3 ar_sizing_pct_um 1e-2} {
        if {[dict exists $entry $key]} {
            set value [dict get $entry $key]
            if {![sourb::finite $value] || $value <= 0} {
                error "mismatch file: $device $key '$value' is not a positive number"
            }
            return [expr {$value * $scale}]
        }
    }
    error "mismatch file: $device has no sizing coefficient"
}

# Return the corner and value where a figure of one device role is greatest over the
# corner states
proc sourb::size::worst {states role key} {
    set worst {}
    dict for {corner state} $states {
        if {![dict exists $state points $role $key]} {
            error "corner $corner has no $key of the $role"
        }
        set value [dict get $state points $role $key]
        if {![sourb::finite $value]} {
            error "$key of the $role at $corner '$value' is not a number"
        }
        if {$worst eq "" || $value > [lindex $worst 1]} {
            set worst [list $corner $value]
        }
    }
    if {$worst eq ""} {
        error "no corner state holds the $role"
    }
    return $worst
}

# Return the ratio of a source's current error per volt at its drain to the input pair's gm,
# which refers a folded cascode's VT mismatch to the input
proc sourb::size::fold_ratio {gds_source flows gm_input} {
    return [expr {$gds_source * [dict get $flows source] / ($gm_input * [dict get $flows input])}]
}

# Return the sigma of every mismatch term from the resistor counts, the sized devices and
# the greatest gds/ID of the mirror and of the sources where they work. A cascode's VT
# mismatch moves its mirror's drain and so the mirror's current by gds/ID times the VT
# difference; a folded cascode's moves its source's drain the same way.
proc sourb::size::sigmas {inputs counts devices {gds {}}} {
    set settings [dict get $inputs settings]
    lassign [dict get $settings units body] width length
    set resistor [coefficient $inputs [dict get $settings resistor_mismatch]]
    set single [expr {$resistor / sqrt(2.0)}]
    set area_r1 [expr {$width * $length * [dict get $counts r1]}]
    set area_r4 [expr {$width * $length * [dict get $counts r4]}]
    set area_out [expr {$width * $length * [dict get $counts rout]}]
    set result [dict create \
        rout [expr {$single * sqrt(1.0 / $area_out + 0.5 / $area_r1)}] \
        r1 [expr {$resistor / sqrt($area_r1)}] \
        r4 [expr {$resistor / sqrt($area_r4)}]]
    if {$devices eq ""} {
        return $result
    }

    # Refer the amplifier's devices to its input
    set input [dict get $devices input]
    set gm_input [expr {[dict get $input gm_id] * [dict get $input current]}]
    dict set result input [expr {[coefficient $inputs [dict get $input device]] / sqrt([dict get $input area])}]
    foreach name {source load} {
        set device [dict get $devices $name]
        set ratio [expr {[dict get $device gm_id] * [dict get $device current] / $gm_input}]
        dict set result $name [expr {$ratio * [coefficient $inputs [dict get $device device]] / sqrt([dict get $device area])}]
    }

    # Take the core mirrors, MP4 against MP1 at their unequal areas
    set mirror [dict get $devices mirror]
    set spare [dict get $devices spare]
    set a_mirror [coefficient $inputs [dict get $mirror device]]
    set current [expr {[dict get $mirror gm_id] * $a_mirror / sqrt([dict get $mirror area])}]
    dict set result e21 $current
    dict set result e31 $current
    dict set result e41 [expr {$a_mirror * hypot([dict get $mirror gm_id] / sqrt(2.0 * [dict get $mirror area]), \
        [dict get $spare gm_id] / sqrt(2.0 * [dict get $spare area]))}]
    if {$gds eq ""} {
        return $result
    }

    # Take the cascodes through the gds of the devices below them
    set cascode [dict get $devices cascode]
    set step [expr {[dict get $gds mirror] * [coefficient $inputs [dict get $cascode device]] / sqrt([dict get $cascode area])}]
    foreach term {c21 c31 c41} {
        dict set result $term $step
    }
    set fold [dict get $devices fold]
    set ratio [fold_ratio [dict get $gds source] [sourb::amplifier::currents $settings 1.0] [dict get $input gm_id]]
    dict set result fold [expr {$ratio * [coefficient $inputs [dict get $fold device]] / sqrt([dict get $fold area])}]
    return $result
}

# Return the matched variables of the amplifier and mirrors, each {coefficient weight}:
# the TC per sigma times the square root of one device's area, and the number of devices
# of that area. The offset of the folded cascode is the input pair's, plus the sources',
# the loads' and the folded cascodes' referred to the input. The cascodes and folded
# cascodes join once the gds/ID of the devices below them is known.
proc sourb::size::variables {inputs settings sensitivity {gds {}}} {
    set input [sourb::amplifier::role $settings input]
    set s_vos [expr {abs([dict get $sensitivity vos tc])}]
    set s_21 [dict get $sensitivity e21 tc]
    set s_31 [dict get $sensitivity e31 tc]
    set s_41 [dict get $sensitivity e41 tc]
    set flows [sourb::amplifier::currents $settings 1.0]
    set gm_input [expr {[dict get $input gmid] * [dict get $flows input]}]
    set result [dict create input [list [expr {$s_vos * [coefficient $inputs [dict get $input device]]}] 2]]
    foreach name {source load} {
        set role [sourb::amplifier::role $settings $name]
        set ratio [expr {[dict get $role gmid] * [dict get $flows $name] / $gm_input}]
        set weight [expr {$name eq "source" ? 2 + 1.0 / [dict get $flows source_units] : 2}]
        dict set result $name [list [expr {$s_vos * $ratio * [coefficient $inputs [dict get $role device]]}] $weight]
    }

    # MP4 has the mirror's area over spare squared
    set mirror [sourb::amplifier::role $settings mirror]
    set spare [dict get $settings spare]
    set reference [dict get $settings amplifier reference]
    set s_mirror [expr {sqrt($s_21 ** 2 + $s_31 ** 2 + $s_41 ** 2 * (1 + $spare ** 2) / 2.0)}]
    dict set result mirror [list [expr {$s_mirror * [dict get $mirror gmid] * [coefficient $inputs [dict get $mirror device]]}] \
        [expr {3 + (1 + 1.0 / $reference) / ($spare * $spare)}]]
    if {$gds eq ""} {
        return $result
    }

    # Add the cascodes MC1 to MC4 with MC5 at its fraction, and the folded cascodes
    set cascode [sourb::amplifier::role $settings cascode]
    set s_cascode [expr {sqrt($s_21 ** 2 + $s_31 ** 2 + $s_41 ** 2)}]
    dict set result cascode [list [expr {$s_cascode * [dict get $gds mirror] * [coefficient $inputs [dict get $cascode device]]}] \
        [expr {4 + 1.0 / $reference}]]
    set fold [sourb::amplifier::role $settings fold]
    set ratio [fold_ratio [dict get $gds source] $flows [dict get $input gmid]]
    dict set result fold [list [expr {$s_vos * $ratio * [coefficient $inputs [dict get $fold device]]}] 2]
    return $result
}

# Return the loop of sized devices on a core design at every corner, with the slowest
# unity-gain frequency when only the gates and the least capacitor load the mirror gate
proc sourb::size::bandwidth {inputs devices design} {
    set settings [dict get $inputs settings]
    set states {}
    foreach corner [dict get $inputs corners] {
        dict set states [dict get $corner name] \
            [sourb::amplifier::corner [dict get $inputs tables] $settings $devices $design $corner]
    }
    set compensation [sourb::amplifier::compensate $states $settings $devices]
    set slowest ""
    dict for {name loop} [dict get $compensation loops] {
        if {$slowest eq "" || [dict get $loop unity] < $slowest} {
            set slowest [dict get $loop unity]
        }
    }
    return [dict merge $compensation [dict create slowest $slowest states $states]]
}

# Size the core, the trim, the amplifier and the mirrors with one value of the mirrors'
# gds term, and return every value
proc sourb::size::pass {inputs lambda} {
    variable senses
    set settings [dict get $inputs settings]
    set nominal [dict get $settings vref]
    set bits [dict get $settings bits]
    set limit [dict get $settings tc_limit]
    set sigma [dict get $settings sigma]
    set units [units $inputs sizing]
    set body [lindex [dict get $units body] 0]

    # Size the core in whole units of R1, R4 and R_OUT
    set core [continuous $inputs $lambda]
    set chosen [quantize $inputs $core $lambda]
    set counts [dict create r1 [dict get $chosen r1] r4 [dict get $chosen r4] rout [dict get $chosen rout] \
        ptat [expr {1.0 / ([dict get $chosen conductance] * $body)}] msb 1 bits 0]
    set exact [design $inputs $units $counts 0 [list lambda $lambda]]
    set sensitivity [sensitivities $exact $nominal]

    # Take the fixed terms that need no trim step
    set trimmed [sourb::core::trim $exact $nominal]
    set residue [sourb::model::box [sourb::core::curve $trimmed] $nominal]
    set a2_tc [fixed_tc $exact $nominal rout [dict get $chosen error]]
    set corners [corner_spread $exact [dict get $settings corners]]
    set gain [dict get $sensitivity ptat value]

    # Share the room among the mismatch terms and place the trim on the spread that results,
    # until the trim and the gds/ID of the devices under the cascodes settle. The mirror gates
    # load the loop's dominant node, so the mirror area is capped where the slowest corner
    # still reaches the bandwidth that settling needs.
    set resistors [sigmas $inputs $counts ""]
    set range [expr {$corners / $gain}]
    set gate [dict get [sourb::core::solve $exact 27.0] gate]
    set fixed_areas {}
    set gds {}
    set settled 0
    for {set step 0} {$step < 24 && !$settled} {incr step} {
        set trim [shunts $units [dict get $chosen conductance] $range $bits]
        set half [fixed_tc $exact $nominal ptat [expr {[dict get $trim step] / 2}]]
        set fixed [dict create a2 $a2_tc residue $residue half_step $half]
        set sum [expr {$a2_tc + $residue + $half}]
        if {$sum >= $limit} {
            budget $fixed {} $limit $sigma
        }
        set room [expr {($limit - $sum) / $sigma}]
        set squares [expr {$room ** 2}]
        foreach term {rout r1 r4} {
            set squares [expr {$squares - ([dict get $sensitivity $term tc] * [dict get $resistors $term]) ** 2}]
        }
        if {$squares <= 0} {
            error [format "the resistor terms fill the room of %.2f ppm/K per sigma and leave none for the amplifier and mirrors" $room]
        }
        set areas [allocate [variables $inputs $settings $sensitivity $gds] [expr {sqrt($squares)}] $fixed_areas]
        set devices [sourb::amplifier::size [dict get $inputs tables] $settings $gate $areas tt]

        # Shrink the mirrors while the slowest corner misses the bandwidth
        set loop [bandwidth $inputs $devices $exact]
        set target [dict get $loop target]
        if {[dict get $loop slowest] < 0.995 * $target} {
            set mirror [dict get $areas mirror]
            dict set fixed_areas mirror [expr {$mirror * ([dict get $loop slowest] / $target) ** 1.2}]
            continue
        }

        # Read the gds/ID under the cascodes at the corner where it is greatest, never below the
        # last pass's figure, since whole fingers and length steps can leave two sizes that
        # hand each other's figure back
        set states [dict get $loop states]
        set next_gds [dict create mirror [lindex [worst $states mirror gds_id] 1] source [lindex [worst $states source gds_id] 1]]
        if {$gds ne ""} {
            foreach key {mirror source} {
                dict set next_gds $key [expr {max([dict get $next_gds $key], [dict get $gds $key])}]
            }
        }
        set gds_settled [expr {$gds ne "" && abs([dict get $next_gds mirror] / [dict get $gds mirror] - 1) < 0.01
            && abs([dict get $next_gds source] / [dict get $gds source] - 1) < 0.01}]
        set gds $next_gds

        # Sum the terms again with the drawn sizes and the spread that they leave untrimmed
        set sigmas [sigmas $inputs $counts $devices $gds]
        set terms {}
        set spread 0.0
        dict for {term sense} $senses {
            dict set terms $term [expr {abs([dict get $sensitivity $sense tc]) * [dict get $sigmas $term]}]
            set spread [expr {$spread + ([dict get $sensitivity $sense value] * [dict get $sigmas $term]) ** 2}]
        }
        set spread [expr {$sigma * sqrt($spread) + $corners}]
        set range [expr {$spread / $gain}]
        set next [shunts $units [dict get $chosen conductance] $range $bits]
        set settled [expr {$next eq $trim && $gds_settled}]
    }
    if {!$settled} {
        error "the trim, the mismatch budget, the gds under the cascodes and the loop bandwidth do not settle"
    }
    set verdict [budget $fixed $terms $limit $sigma]
    dict for {key value} $trim {
        dict set counts $key $value
    }
    return [dict create lambda $lambda core $core chosen $chosen counts $counts sensitivity $sensitivity \
        fixed $fixed terms $terms sigmas $sigmas areas $areas devices $devices budget $verdict \
        spread $spread corners $corners range $range gain $gain exact $exact gds $gds states $states]
}

# Return the gds term of the sized mirrors where they work at the sizing corner
proc sourb::size::lambda {states} {
    if {![dict exists $states tt]} {
        error "the corner states hold no tt corner for the gds term"
    }
    return [sourb::amplifier::gds_term [dict get $states tt]]
}

# Return the predicted curve and figures of a design at a trim code, untrimmed and after
# an exact trim of A1 at 27 C
proc sourb::size::predict {design nominal} {
    set curve [sourb::core::curve $design]
    set trimmed [sourb::core::trim $design $nominal]
    set result [dict create curve $curve \
        vref [sourb::core::value $design 27.0] \
        tc [sourb::model::box $curve $nominal] \
        intercept [sourb::core::intercept $design] \
        intercept_r1i [sourb::core::intercept $design r1i] \
        a1 [sourb::core::a1 $design] \
        trimmed_curve [sourb::core::curve $trimmed] \
        trimmed_a1 [sourb::core::a1 $trimmed] \
        trimmed_intercept [sourb::core::intercept $trimmed] \
        trimmed_intercept_r1i [sourb::core::intercept $trimmed r1i]]
    dict set result trimmed_tc [sourb::model::box [dict get $result trimmed_curve] $nominal]
    return $result
}

# Return the slope of Vref at 27 C in closed form for a design with the R4 branch open, no
# resistor tc and no gds term: A2 (dVBE1/dT + A1 (k/q) ln N), with dVBE1/dT of eq. (11) at m = 1
proc sourb::size::hand_slope {design} {
    set junction [dict get $design junction]
    set kq [dict get $junction kq]
    set tr [dict get $junction tr]
    set n [dict get $design n]
    set conductance [sourb::core::conductance $design]
    set r1 [lindex [dict get $design r1a] 0]
    set a2 [expr {[lindex [dict get $design rout] 0] / $r1}]
    set current [expr {$kq * $tr * log($n) * $conductance}]
    set vbe [expr {[dict get $junction vbe_tr] + $kq * $tr * log($current / [dict get $junction i0])}]
    set slope [expr {($vbe - [dict get $junction vg0] - ([dict get $junction eta] - 1) * $kq * $tr) / $tr}]
    return [expr {$a2 * ($slope + $r1 * $conductance * $kq * log($n))}]
}

# Return a design with the R4 branch open, no resistor tc and the analytic junction alone,
# whose slope eq. (11) gives in closed form
proc sourb::size::plain {design} {
    set junction [dict get $design junction]
    dict set design junction [sourb::core::junction [dict get $junction vg0] [dict get $junction eta] \
        [dict get $junction vbe_tr] [dict get $junction i0] [dict get $junction tr]]
    dict set design r4a open
    dict set design r4b open
    dict set design lambda 0.0
    foreach key {r1a r1b rout} {
        dict set design $key [list [lindex [dict get $design $key] 0] 0.0 0.0]
    }
    dict set design ptat [lmap member [dict get $design ptat] {list [lindex $member 0] 0.0 0.0}]
    return $design
}

# Return the supply current at 27 C, branch by branch
proc sourb::size::supply {design settings} {
    set solution [sourb::core::solve $design 27.0]
    set gate [dict get $solution gate]
    set lambda [dict get $design lambda]
    set flows [sourb::amplifier::currents $settings $gate]
    set branches [dict create \
        MP1 [dict get $solution ia] \
        MP2 [dict get $solution ib] \
        MP3 [dict get $solution iout] \
        MP4 [expr {$gate * (1 + [dict get $design e41]) * (1 - $lambda * [dict get $solution v3])}] \
        MP5 [dict get $flows reference] \
        MPB [dict get $flows diode] \
        MS1 [dict get $flows source] \
        MS2 [dict get $flows source] \
        MSB [dict get $flows source_diode]]
    set total 0.0
    dict for {name value} $branches {
        set total [expr {$total + $value}]
    }
    return [dict create branches $branches total $total]
}

# Return whether a drawn area meets or misses its stretch row
proc sourb::size::area_verdict {area limit} {
    if {![sourb::finite $area] || $area <= 0} {
        error "drawn area '$area' um2 is not a positive number"
    }
    return [expr {$area <= $limit ? "meets" : "misses"}]
}

# Return the drawn area of the block's devices, um2
proc sourb::size::area {inputs counts devices compensation kit} {
    set settings [dict get $inputs settings]
    set parts {}
    lassign [dict get $settings units body] width length
    set body [expr {$width * $length * (2 * [dict get $counts r1] + 2 * [dict get $counts r4] \
        + [dict get $counts rout] + [dict get $counts ptat])}]
    lassign [dict get $settings units trim] width length
    set trim [expr {$width * $length * ([dict get $counts msb] * ((1 << [dict get $counts bits]) - 1) + [dict get $counts fixed])}]
    dict set parts resistors [expr {$body + $trim}]
    set flows [sourb::amplifier::currents $settings 1.0]
    set count [dict create mirror 3 spare 1 reference 1 cascode 4 reference_cascode 1 diode 1 input 2 \
        source 2 source_diode 1 fold 2 load 2 bias [expr {[dict get $settings amplifier tail] + 3}]]
    set mos 0.0
    dict for {role number} $count {
        set mos [expr {$mos + $number * [dict get $devices $role area]}]
    }
    dict set parts transistors $mos
    set array [dict get $kit array]
    set pitch [dict get $kit cells pnp_unit pitch]
    dict set parts pnp [expr {[dict get $array rows] * [dict get $array columns] * $pitch * $pitch}]
    dict set parts capacitor [dict get $compensation area]
    set total 0.0
    dict for {name value} $parts {
        set total [expr {$total + $value}]
    }
    return [dict create parts $parts total $total]
}

# Size the core, the trim, the amplifier and the mirrors, pass by pass with the gds term
# that the previous pass's mirrors give where they work, until it settles
proc sourb::size::sized {inputs} {
    set settings [dict get $inputs settings]
    set lambda 0.0
    set used {}
    while 1 {
        set result [pass $inputs $lambda]
        lappend used $lambda
        set next [lambda [dict get $result states]]
        if {abs($next - $lambda) <= max(0.01 * $next, 1e-7)} {
            break
        }
        if {[llength $used] == 6} {
            error "the gds term does not settle: [join $used {, }] /V"
        }
        set lambda $next
    }
    set units [units $inputs sizing]
    set mid [mid [dict get $settings bits]]
    dict set result units $units
    dict set result mid $mid
    dict set result passes [llength $used]
    dict set result design [design $inputs $units [dict get $result counts] $mid [list lambda $lambda]]
    return $result
}

# Check the margins and the loop at every corner of the specification, and return the
# states, margins, worst margin, compensation and the reasons for failing
proc sourb::size::corners {inputs result} {
    set settings [dict get $inputs settings]
    set devices [dict get $result devices]
    set states {}
    set margins {}
    foreach corner [dict get $inputs corners] {
        set state [sourb::amplifier::corner [dict get $inputs tables] $settings $devices [dict get $result design] $corner]
        dict set states [dict get $corner name] $state
        dict set margins [dict get $corner name] [dict get $state margins]
    }
    set failing {}
    if {[catch {sourb::amplifier::inversion $settings $devices} message]} {
        lappend failing $message
    }
    if {[catch {sourb::amplifier::worst $margins} worst]} {
        lappend failing $worst
        set worst {}
    }
    set compensation [sourb::amplifier::compensate $states $settings $devices]
    if {[catch {sourb::amplifier::loop_check [dict get $compensation loops] [dict get $compensation needed] \
            [dict get $settings phase_margin]} message]} {
        lappend failing $message
    }
    return [dict create states $states margins $margins worst $worst compensation $compensation failing $failing]
}

# Predict the curve with each resistor set, with the closed-form slope check, the supply
# current and the area
proc sourb::size::forecast {inputs result checks kit} {
    set settings [dict get $inputs settings]
    set nominal [dict get $settings vref]
    set counts [dict get $result counts]
    set mid [dict get $result mid]
    set extra [list lambda [dict get $result lambda]]
    set predictions {}
    foreach set {sizing micro flat stated} {
        dict set predictions $set [predict [design $inputs [units $inputs $set] $counts $mid $extra] $nominal]
    }
    set plain [plain [design $inputs [units $inputs flat] $counts $mid]]
    set hand [dict create model [sourb::core::slope $plain] hand [hand_slope $plain]]
    set tc1_sensitivity [expr {([dict get $predictions stated trimmed_tc] - [dict get $predictions micro trimmed_tc]) \
        / (1e6 * ([lindex [dict get [units $inputs stated] body] 1] - [lindex [dict get [units $inputs micro] body] 1]))}]

    # Compare the pair with ngspice at 27 C and keep every junction current inside the table
    variable pair_limit
    set design [dict get $result design]
    set pairs [pairs $design {-40 27 125}]
    set folder [sourb::kit::build [dict get $inputs kit] size pair]
    set at27 [dict get $pairs 27]
    set measured [sourb::fit::pair $kit $folder [dict get $at27 i1] [dict get $at27 i2] 27]
    set failing {}
    if {[catch {pair_check [dict get $at27 model] $measured $pair_limit} message]} {
        lappend failing $message
    }
    set solutions {}
    foreach celsius {-40 27 125} {
        dict set solutions "tt at $celsius C" [sourb::core::solve $design $celsius]
    }
    dict for {corner state} [dict get $checks states] {
        dict set solutions $corner [dict get $state solution]
    }
    if {[catch {coverage $solutions [dict get $settings n] [dict get $inputs range]} span]} {
        lappend failing $span
        set span {}
    }

    set area [area $inputs $counts [dict get $result devices] [dict get $checks compensation] $kit]
    set limit [sourb::kit::spec_max $kit area]
    dict set area limit $limit
    dict set area verdict [area_verdict [dict get $area total] $limit]
    if {abs([dict get $hand model] - [dict get $hand hand]) > 0.02 * abs([dict get $hand hand])} {
        lappend failing "the predicted slope disagrees with the closed form by more than 2%"
    }
    return [dict create predictions $predictions hand $hand tc1_sensitivity $tc1_sensitivity \
        supply [supply [dict get $result design] $settings] \
        area $area pairs $pairs measured $measured span $span failing $failing]
}

# Return VBE1 - VBE2 of the junction model at Q1's and one Q2 unit's current of a design,
# beside (kT/q) ln N, at some Celsius temperatures
proc sourb::size::pairs {design temperatures} {
    set junction [dict get $design junction]
    set n [dict get $design n]
    set pairs {}
    foreach celsius $temperatures {
        set solution [sourb::core::solve $design $celsius]
        set temp [expr {$celsius + 273.15}]
        set i1 [dict get $solution iq1]
        set i2 [expr {[dict get $solution iq2] / $n}]
        dict set pairs $celsius [dict create i1 $i1 i2 $i2 model [sourb::core::pair $junction $i1 $i2 $temp] \
            ideal [expr {[dict get $junction kq] * $temp * log($n)}]]
    }
    return $pairs
}

# Hold the model's VBE1 - VBE2 against an ngspice operating point, failing past the limit
proc sourb::size::pair_check {model measured limit} {
    foreach {name value} [list model $model ngspice $measured] {
        if {![sourb::finite $value]} {
            error "VBE1 - VBE2 of the $name '$value' is not a number"
        }
    }
    set difference [expr {$model - $measured}]
    if {abs($difference) > $limit} {
        error [format "VBE1 - VBE2 of the model is %.2f uV from ngspice's, more than %.1f uV" \
            [expr {1e6 * $difference}] [expr {1e6 * $limit}]]
    }
    return $difference
}

# Return the least and greatest emitter current of one unit of Q1, Q2 and Q3 over a set of
# solutions, failing when either leaves the range that the junction correction was fitted on
proc sourb::size::coverage {solutions n range} {
    lassign $range low high
    set least ""
    set most ""
    dict for {where solution} $solutions {
        foreach {device current} [list Q1 [dict get $solution iq1] Q2 [expr {[dict get $solution iq2] / $n}] \
                Q3 [dict get $solution iq3]] {
            if {![sourb::finite $current]} {
                error "the $device current at $where '$current' is not a number"
            }
            if {$current < $low || $current > $high} {
                error [format "a %s unit carries %.4g A at %s, outside the %.3g to %.3g A that the junction correction covers" \
                    $device $current $where $low $high]
            }
            if {$least eq "" || $current < [lindex $least 0]} {
                set least [list $current $device $where]
            }
            if {$most eq "" || $current > [lindex $most 0]} {
                set most [list $current $device $where]
            }
        }
    }
    if {$least eq ""} {
        error "no solution holds the junction currents"
    }
    return [list $least $most]
}

# Return the report lines of the junction, the resistor units and the core
proc sourb::size::report_core {inputs result} {
    set settings [dict get $inputs settings]
    set units [dict get $result units]
    set counts [dict get $result counts]
    set core [dict get $result core]
    set chosen [dict get $result chosen]
    set bits [dict get $settings bits]
    set body [lindex [dict get $units body] 0]
    set trim_unit [lindex [dict get $units trim] 0]
    set report {}
    lappend report [format "emitter ratio N = %d; 1 mV of offset is %.2f%% of (kT/q) ln N at N = 8 and %.2f%% at N = 24 (27 C)" \
        [dict get $settings n] [expr {100 * [offset_error 8]}] [expr {100 * [offset_error 24]}]]
    lappend report [format "junction: Vg0 %.4f V, eta %.3f, VBE %.4f V at %.3g A and 27 C" [dict get $inputs fit vg0] \
        [dict get $inputs fit eta] [dict get $inputs fit junction m0 vbe_tr] [dict get $settings current_fit]]
    lassign [dict get $settings units body] width length
    lassign [dict get $units body] - tc1 tc2
    lappend report [format "body unit res_xhigh_po %g x %g um: %.1f Ohm at 27 C, tc1 %.1f ppm/K, tc2 %.3f ppm/K^2 (sizing set)" \
        $width $length $body [expr {1e6 * $tc1}] [expr {1e6 * $tc2}]]
    lassign [dict get $settings units trim] width length
    lassign [dict get $units trim] - tc1 tc2
    lappend report [format "trim unit res_xhigh_po %g x %g um: %.1f Ohm at 27 C, tc1 %.1f ppm/K, tc2 %.3f ppm/K^2" \
        $width $length $trim_unit [expr {1e6 * $tc1}] [expr {1e6 * $tc2}]]
    lappend report [format "current exponents at 27 C: Q1 %.4f, Q3 %.4f; textbook R1/R4 = (eta - m1)/(m1 - m3) = %.4f leaves %.2f ppm/K after an exact trim; R1/R4 = %.4f leaves %.2f ppm/K" \
        [dict get $core m1] [dict get $core m3] [dict get $core textbook] [dict get $core textbook_residue] \
        [dict get $core rho] [dict get $core residue]]
    lappend report [format "continuous core: R1 %.2f kOhm, A1 %.4f for zero slope at 27 C" \
        [expr {1e-3 * [dict get $core r1]}] [dict get $core a1]]
    lassign [dict get $chosen window] low high
    lappend report [format "units: R1A = R1B = %d, R4A = R4B = %d, R_OUT = %d of %d to %d for R1; A2 %d/%d = %.6f against %.6f (%+.4f%%, limit %.3f%%)" \
        [dict get $counts r1] [dict get $counts r4] [dict get $counts rout] $low $high \
        [dict get $counts rout] [dict get $counts r1] [expr {double([dict get $counts rout]) / [dict get $counts r1]}] \
        [dict get $chosen wanted] [expr {100 * [dict get $chosen error]}] [expr {100 * [dict get $settings a2_error]}]]
    lappend report [format "resistors: R1 %.2f kOhm, R4 %.2f kOhm, R_OUT %.2f kOhm, R_PTAT %d units %.2f kOhm" \
        [expr {1e-3 * $body * [dict get $counts r1]}] [expr {1e-3 * $body * [dict get $counts r4]}] \
        [expr {1e-3 * $body * [dict get $counts rout]}] [dict get $counts ptat] [expr {1e-3 * $body * [dict get $counts ptat]}]]
    lappend report [format "A1 for zero slope %.4f (PTAT conductance %.4f uS), with the gds term %.3g /V" \
        [expr {[dict get $chosen conductance] * $body * [dict get $counts r1]}] [expr {1e6 * [dict get $chosen conductance]}] \
        [dict get $result lambda]]
    lappend report [format "trim: R_PTAT %d body units with a fixed shunt of %d trim units; shunts of %s trim units (%s x R_PTAT), mid-code %d; step %.3f%% of G, %.3f%% of Vref; range %+.2f%% to %+.2f%% of G, %+.2f%% to %+.2f%% of Vref; mid-code off by %+.3f%% of G" \
        [dict get $counts ptat] [dict get $counts fixed] \
        [join [shunt_units [dict get $counts msb] $bits] /] \
        [join [lmap value [dict get $counts multiples] {format %.1f $value}] /] [dict get $result mid] \
        [expr {100 * [dict get $counts step]}] [expr {100 * [dict get $counts step] * [dict get $result gain]}] \
        [expr {100 * [dict get $counts low]}] [expr {100 * [dict get $counts high]}] \
        [expr {100 * [dict get $counts low] * [dict get $result gain]}] [expr {100 * [dict get $counts high] * [dict get $result gain]}] \
        [expr {100 * [dict get $counts mid_error]}]]
    lappend report [format "untrimmed spread at 27 C: %.3f%% of Vref (%g sigma of mismatch plus %.3f%% of corner shifts), range needed %.2f%% of G" \
        [expr {100 * [dict get $result spread]}] [dict get $settings sigma] [expr {100 * [dict get $result corners]}] \
        [expr {100 * [dict get $result range]}]]
    return $report
}

# Return the report lines of the junction at the design's own currents
proc sourb::size::report_junction {inputs forecast} {
    variable pair_limit
    set correction [sourb::fit::correction [dict get $inputs fit]]
    lassign [dict get $correction range] low high
    set report [list [format "junction over the emitter current: correction table from %.3g to %.3g A, residue %.4f mV against ngspice (%.4f mV at the held-out currents)" \
        $low $high [expr {1e3 * [dict get $correction residue]}] [expr {1e3 * [dict get $correction held_out]}]]]
    lappend report "VBE1 - VBE2 at the design's currents, tt, mid-code:"
    lappend report [format "  %6s %9s %12s %14s %14s %10s" T/C Q1/uA "Q2 unit/nA" "model/mV" "(kT/q)lnN/mV" excess/uV]
    dict for {celsius pair} [dict get $forecast pairs] {
        dict with pair {}
        lappend report [format "  %6d %9.4f %12.2f %14.4f %14.4f %10.1f" $celsius [expr {1e6 * $i1}] [expr {1e9 * $i2}] \
            [expr {1e3 * $model}] [expr {1e3 * $ideal}] [expr {1e6 * ($model - $ideal)}]]
    }
    set at27 [dict get $forecast pairs 27]
    lappend report [format "  ngspice operating point of two units at 27 C: %.4f mV, the model %+.2f uV from it (limit %.0f uV)" \
        [expr {1e3 * [dict get $forecast measured]}] [expr {1e6 * ([dict get $at27 model] - [dict get $forecast measured])}] \
        [expr {1e6 * $pair_limit}]]
    set span [dict get $forecast span]
    if {[llength $span]} {
        lassign $span least most
        lappend report [format "  unit currents over the corners and -40 to 125 C at tt: %.2f nA (%s at %s) to %.4f uA (%s at %s), inside the table" \
            [expr {1e9 * [lindex $least 0]}] {*}[lrange $least 1 2] [expr {1e6 * [lindex $most 0]}] {*}[lrange $most 1 2]]
    }
    return $report
}

# Return the report lines of the TC budget, term by term
proc sourb::size::report_budget {inputs result} {
    set settings [dict get $inputs settings]
    set report [list "TC budget after trim, ppm/K:"]
    dict for {term value} [dict get $result fixed] {
        lappend report [format "  fixed %-10s %7.2f" $term $value]
    }
    set labels {input "MI1 to MI2" source "MS1 to MS2" load "ML1 to ML2" fold "MF1 to MF2" e21 "MP1 to MP2"
        e31 "MP3 to MP1" e41 "MP4 to MP1" c21 "MC1 to MC2" c31 "MC3 to MC1" c41 "MC4 to MC1" rout "R_OUT to R1"
        r1 "R1A to R1B" r4 "R4A to R4B"}
    set scales {vos {1e3 mV} e21 {100 %} e31 {100 %} e41 {100 %} rout {100 %} r1 {100 %} r4 {100 %}}
    set senses $sourb::size::senses
    dict for {term value} [dict get $result terms] {
        set sense [dict get $senses $term]
        lassign [dict get $scales $sense] scale unit
        set referred [dict get {vos "at the input" e21 "of the current" e31 "of the current" e41 "of the current"
            rout "of the ratio" r1 "of the resistance" r4 "of the resistance"} $sense]
        lappend report [format "  sigma %-12s %7.2f  (%.4f %s %s at %.2f ppm/K per %s)" [dict get $labels $term] $value \
            [expr {$scale * [dict get $result sigmas $term]}] $unit $referred \
            [expr {abs([dict get $result sensitivity $sense tc]) / $scale}] $unit]
    }
    set gds [dict get $result gds]
    set states [dict get $result states]
    lassign [worst $states mirror gds_id] mirror_corner -
    lassign [worst $states source gds_id] source_corner -
    lappend report [format "  the cascode terms take the mirror's gds/ID of %.4f /V (%s), the folded cascode's the sources' %.4f /V (%s), each the greatest over the corners where the device works" \
        [dict get $gds mirror] $mirror_corner [dict get $gds source] $source_corner]
    set verdict [dict get $result budget]
    lappend report [format "  fixed %.2f + %g x %.2f = %.2f ppm/K against %g; largest mismatch term %s" \
        [dict get $verdict fixed] [dict get $settings sigma] [dict get $verdict rss] [dict get $verdict total] \
        [dict get $settings tc_limit] [dict get $labels [dict get $verdict largest]]]
    return $report
}

# Return the report lines of the sized devices and their margins at every corner
proc sourb::size::report_devices {result checks} {
    set report [list [format "%-8s %-14s %9s %8s %5s %7s %6s %8s %6s %7s %7s %9s" \
        role device W/um L/um nf finger stack area/um2 I/uA gm/ID VGS/V Vdsat/V]]
    dict for {role entry} [dict get $result devices] {
        lappend report [format "%-8s %-14s %9.2f %8.2f %5d %7.2f %6d %8.1f %6.3f %7.2f %7.3f %9.3f" \
            $role {*}[lmap key {device w l fingers finger stack area} {dict get $entry $key}] \
            [expr {1e6 * [dict get $entry current]}] {*}[lmap key {gm_id vgs vdsat} {dict get $entry $key}]]
    }
    set margins [dict get $checks margins]
    set names [dict keys [lindex [dict values $margins] 0]]
    lappend report "VDS minus Vdsat, mV:"
    lappend report [format "  %-22s %s" corner [join [lmap item $names {format %13s $item}] ""]]
    dict for {corner set} $margins {
        lappend report [format "  %-22s %s" $corner [join [lmap item $names {format %13.1f [expr {1e3 * [dict get $set $item]}]}] ""]]
    }
    set worst [dict get $checks worst]
    if {[llength $worst]} {
        lappend report [format "  least: %s at %s, %.1f mV" [lindex $worst 1] [lindex $worst 0] [expr {1e3 * [lindex $worst 2]}]]
    }

    # Report where the mirrors, cascodes and sources work
    lappend report "working VDS, V, and gds/ID, /V (cascode at node A, folded cascode on the diode side):"
    lappend report [format "  %-22s %8s %8s %8s %8s %10s %10s %10s %10s" corner mirror cascode source fold \
        "mirror" "cascode" "source" "gds term"]
    dict for {corner state} [dict get $checks states] {
        set drains [dict get $state drains]
        set points [dict get $state points]
        lappend report [format "  %-22s %8.3f %8.3f %8.3f %8.3f %10.5f %10.5f %10.5f %10.3g" $corner \
            {*}[lmap role {mirror cascode source fold} {dict get $drains $role}] \
            {*}[lmap role {mirror cascode source} {dict get $points $role gds_id}] [sourb::amplifier::gds_term $state]]
    }
    return $report
}

# Return the report lines of the loop at every corner, the supply current and the area
proc sourb::size::report_loop {inputs checks forecast} {
    set settings [dict get $inputs settings]
    set compensation [dict get $checks compensation]
    set report {}
    lappend report [format "compensation: %.2f pF from the mirror gate to VDD beside %.2f pF of mirror gates, %.2f pF from node A to VSS (%.0f um2 of %s); settling in %g us to %g%% needs %.1f kHz, sized for %.1f kHz" \
        [expr {1e12 * [dict get $compensation capacitance]}] [expr {1e12 * [dict get $compensation gates]}] \
        [expr {1e12 * [dict get $compensation balance]}] \
        [dict get $compensation area] [dict get $settings capacitor device] \
        [expr {1e6 * [dict get $settings settle time]}] [expr {100 * [dict get $settings settle band]}] \
        [expr {1e-3 * [dict get $compensation needed]}] [expr {1e-3 * [dict get $compensation target]}]]
    dict for {corner loop} [dict get $compensation loops] {
        lappend report [format "  %-22s unity gain %6.1f kHz, node A %5.1f kOhm, node B %5.1f kOhm, load mirror pole %7.1f kHz, phase margin %.1f degrees" \
            $corner [expr {1e-3 * [dict get $loop unity]}] [expr {1e-3 * [dict get $loop node_a]}] \
            [expr {1e-3 * [dict get $loop node_b]}] [expr {1e-3 * [dict get $loop pole] / (2 * acos(-1))}] [dict get $loop phase]]
    }
    set supply [dict get $forecast supply]
    set area [dict get $forecast area]
    lappend report [format "supply current at 27 C: %.2f uA (%s)" [expr {1e6 * [dict get $supply total]}] \
        [join [lmap {branch value} [dict get $supply branches] {format "%s %.3f" $branch [expr {1e6 * $value}]}] ", "]]
    lappend report [format "drawn area: %.0f um2 (%s), which %s the %g um2 stretch row (it gates nothing); routing, spacing and guard rings are not counted" \
        [dict get $area total] [join [lmap {part value} [dict get $area parts] {format "%s %.0f" $part $value}] ", "] \
        [dict get $area verdict] [dict get $area limit]]
    return $report
}

# Return the report lines of the predicted curves
proc sourb::size::report_predictions {forecast} {
    set predictions [dict get $forecast predictions]
    set hand [dict get $forecast hand]
    set report [list "prediction at mid-code, tt, -40 to 125 C:"]
    lappend report [format "  %-7s %10s %10s %12s %12s %10s %12s %12s" set "Vref(27C)" "TC" "V0 Vref" "V0 R1*I" "trimmed TC" "trimmed V0" "trimmed A1"]
    dict for {set prediction} $predictions {
        dict with prediction {}
        lappend report [format "  %-7s %10.5f %10.2f %12.5f %12.5f %10.2f %12.5f %12.4f" $set $vref $tc $intercept \
            $intercept_r1i $trimmed_tc $trimmed_intercept $trimmed_a1]
    }
    lappend report [format "  TC sensitivity to tc1 after trim: %.4f ppm/K per ppm/K (stated against micro-binned)" \
        [dict get $forecast tc1_sensitivity]]
    lappend report [format "closed-form check, analytic junction, flat resistors with no tc, R4 open, mid-code: slope at 27 C %.3f uV/K from the curve, %.3f uV/K from A2 (dVBE1/dT + A1 (k/q) ln N)" \
        [expr {1e6 * [dict get $hand model]}] [expr {1e6 * [dict get $hand hand]}]]
    lappend report "curve (C, V): sizing micro flat stated"
    foreach a [dict get $predictions sizing curve] b [dict get $predictions micro curve] \
            c [dict get $predictions flat curve] d [dict get $predictions stated curve] {
        lappend report [format "  %4d %.5f %.5f %.5f %.5f" [lindex $a 0] [lindex $a 1] [lindex $b 1] [lindex $c 1] [lindex $d 1]]
    }
    return $report
}

# Return the on-resistance of a switch of 1 um width from the gm/ID tables, in Ohm um: the
# drain at the table's least VDS over its current there, with the gate drive lowered by the
# body effect that the table's VSB of zero leaves out. ID/VDS at a finite VDS lies below the
# conductance at zero VDS, so the figure errs high.
proc sourb::size::switch_resistance {tables switch corner vdd source} {
    sourb::need $switch {device length vds body vsb} "the switch entry of the sizing input"
    if {$source > [dict get $switch vsb]} {
        error [format "the switch source sits at %.3f V at %s, above the %.2f V at which the body shift is stated" \
            $source $corner [dict get $switch vsb]]
    }
    set vgs [expr {$vdd - $source - [dict get $switch body]}]
    if {$vgs <= 0} {
        error [format "the switch has no gate drive at %s (%.3f V after the body shift)" $corner $vgs]
    }
    set density [sourb::transistor::density_at_vgs $tables [dict get $switch device] [dict get $switch length] \
        $corner [dict get $switch vds] $vgs]
    return [expr {[dict get $switch vds] / $density}]
}

# Size the trim switches at the switch corner: each in series with its shunt, its
# on-resistance a share of the shunt's resistance there, the share the limit over a margin
proc sourb::size::switches {inputs result checks} {
    set settings [dict get $inputs settings]
    set switch [dict get $settings switch]
    sourb::need $switch {device length corner limit margin least} "the switch entry of the sizing input"
    set name [dict get $switch corner]
    if {![dict exists $checks states $name]} {
        error "the switch corner $name is not a corner of the specification"
    }
    set state [dict get $checks states $name]
    set solution [dict get $state solution]
    set source [expr {[dict get $solution vb] - [dict get $solution iq2] / [dict get $solution gp]}]
    set ohm_um [switch_resistance [dict get $inputs tables] $switch $name [dict get $state vdd] $source]

    # Take each shunt at the corner's resistor shift and without its tc, which would raise it
    # at -40 C
    set corner [lsearch -inline -index 1 -exact [lmap entry [dict get $inputs corners] {
        list [dict get $entry res] [dict get $entry name]
    }] $name]
    set factor [dict get $settings corners res [lindex $corner 0]]
    set unit [lindex [dict get $result units trim] 0]
    set counts [dict get $result counts]
    set share [expr {[dict get $switch limit] / double([dict get $switch margin])}]
    set bits [dict get $counts bits]
    set list {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set units [expr {[dict get $counts msb] << ($bits - 1 - $bit)}]
        set shunt [expr {$units * $unit * $factor}]
        set width [expr {max([dict get $switch least], $ohm_um / ($share * $shunt))}]
        lassign [sourb::transistor::fingers $settings $width 1] width number finger
        dict set list $bit [dict create device [dict get $switch device] w $width l [dict get $switch length] \
            fingers $number finger $finger stack 1 unit [dict get $switch length] units $units shunt $shunt \
            ron [expr {$ohm_um / $width}] share [expr {$ohm_um / $width / $shunt}]]
    }
    return [dict create corner $name source $source vdd [dict get $state vdd] ohm_um $ohm_um bits $list]
}

# Return the unit count and size of each capacitor: the compensation from the mirror gate to
# VDD and the balance from node A to VSS
proc sourb::size::capacitors {settings compensation} {
    set capacitor [dict get $settings capacitor]
    sourb::need $capacitor {device density unit} "the capacitor entry of the sizing input"
    lassign [dict get $capacitor unit] width length
    set each [expr {[dict get $capacitor density] * $width * $length * 1e-12}]
    set list {}
    foreach {name key} {gate capacitance balance balance} {
        set wanted [dict get $compensation $key]
        set count [expr {$wanted > 0 ? max(1, round($wanted / $each)) : 0}]
        dict set list $name [dict create device [dict get $capacitor device] w $width l $length count $count \
            wanted $wanted drawn [expr {$count * $each}]]
    }
    return $list
}

# Return every MOS instance of the block with its own size: the sized roles, the bias units
# of the tail and of the two bias diodes, and the trim switches
proc sourb::size::instances {settings devices switches} {
    set list {}
    dict for {role names} $sourb::amplifier::instances {
        foreach name $names {
            dict set list $name [dict merge [dict create role $role] [dict get $devices $role]]
        }
    }
    set bias [dict merge [dict create role bias] [dict get $devices bias]]
    set units [list MN0 {*}[lmap index [sourb::size::range 1 [dict get $settings amplifier tail]] {
        format MNT%d $index
    }] MNB MNS]
    foreach name $units {
        dict set list $name $bias
    }
    dict for {bit entry} [dict get $switches bits] {
        dict set list MSW$bit [dict merge [dict create role switch] [dict remove $entry units shunt ron share]]
    }
    return $list
}

# Return the predicted node voltages that start the benches' operating points: the drops
# below VDD of the mirror gate, the cascode bias and the source bias and the NMOS bias at
# 27 C, and V(A) at tt from -40 to 125 C in 5 C steps
proc sourb::size::nodes {design state} {
    set points [dict get $state points]
    set list [dict create gate [dict get $points mirror vgs] cbias [dict get $points diode vgs] \
        pbias [dict get $points source_diode vgs] nbias [dict get $points bias vgs]]
    set temps {}
    set va {}
    for {set celsius -40} {$celsius <= 125} {incr celsius 5} {
        lappend temps $celsius
        lappend va [dict get [sourb::core::solve $design $celsius] va]
    }
    dict set list temps $temps
    dict set list va $va
    return $list
}

# Return the whole numbers from first to last
proc sourb::size::range {first last} {
    set list {}
    for {set index $first} {$index <= $last} {incr index} {
        lappend list $index
    }
    return $list
}

# Return the report lines of the trim switches and the capacitor units
proc sourb::size::report_parts {parts} {
    set switches [dict get $parts switches]
    set report [list [format "trim switches at %s, source at %.3f V, %.0f Ohm um:" [dict get $switches corner] \
        [dict get $switches source] [dict get $switches ohm_um]]]
    lappend report [format "  %-4s %6s %10s %8s %6s %4s %10s %8s" bit units shunt/kOhm W/um L/um nf Ron/kOhm share/%]
    dict for {bit entry} [dict get $switches bits] {
        lappend report [format "  %-4d %6d %10.1f %8.2f %6.2f %4d %10.2f %8.3f" $bit [dict get $entry units] \
            [expr {1e-3 * [dict get $entry shunt]}] [dict get $entry w] [dict get $entry l] [dict get $entry fingers] \
            [expr {1e-3 * [dict get $entry ron]}] [expr {100 * [dict get $entry share]}]]
    }
    lappend report "capacitor units:"
    dict for {name entry} [dict get $parts capacitors] {
        lappend report [format "  %-8s %3d x %s %g x %g um, %.2f pF drawn for %.2f pF" $name [dict get $entry count] \
            [dict get $entry device] [dict get $entry w] [dict get $entry l] [expr {1e12 * [dict get $entry drawn]}] \
            [expr {1e12 * [dict get $entry wanted]}]]
    }
    return $report
}

# Return the lines of build/KIT/size.tcl, the values for the netlist step
proc sourb::size::content {inputs result checks forecast parts line} {
    set name [dict get $inputs kit]
    set settings [dict get $inputs settings]
    set compensation [dict get $checks compensation]
    set lines [list "# Generated by `$line` (lib/sourb/size.tcl); do not edit" "# kit: [dict get $inputs fit version]"]
    foreach {key value} [list kit $name version [dict get $inputs fit version] nominal [dict get $settings vref] \
            n [dict get $settings n] lambda [dict get $result lambda] \
            units [dict get $settings units] counts [dict get $result counts] core [dict remove [dict get $result core] design] \
            a2 [dict get $result chosen] budget [dict get $result budget] \
            fixed [dict get $result fixed] terms [dict get $result terms] sigmas [dict get $result sigmas] \
            devices [dict get $result devices] margins [dict get $checks margins] worst [dict get $checks worst] \
            compensation [dict remove $compensation loops] loops [dict get $compensation loops] \
            supply [dict get $forecast supply] area [dict get $forecast area] spread [dict get $result spread] \
            amplifier [dict get $settings amplifier] tc1_sensitivity [dict get $forecast tc1_sensitivity] \
            hand [dict get $forecast hand] pairs [dict get $forecast pairs] pair_ngspice [dict get $forecast measured] \
            gds [dict get $result gds] passes [dict get $result passes] switches [dict get $parts switches] \
            capacitors [dict get $parts capacitors] instances [dict get $parts instances] nodes [dict get $parts nodes] \
            switch_check [dict get $parts switch_check]] {
        lappend lines [list dict set size $key $value]
    }
    dict for {set prediction} [dict get $forecast predictions] {
        lappend lines [list dict set size prediction $set [dict remove $prediction curve trimmed_curve]]
        lappend lines [list dict set size prediction $set curve [dict get $prediction curve]]
    }
    return $lines
}

# Write the lines of the sizing into build/KIT/size.tcl
proc sourb::size::save {name lines} {
    set file [file join [sourb::kit::build $name] size.tcl]
    sourb::write $file [join $lines \n]\n
    return $file
}

# Size a kit's core, amplifier and mirrors, predict its curve, write build/KIT/size.tcl
# and return the report
proc sourb::size::run {kit line} {
    set inputs [inputs $kit]
    set result [sized $inputs]
    set checks [corners $inputs $result]
    set forecast [forecast $inputs $result $checks $kit]
    set switches [switches $inputs $result $checks]
    set settings [dict get $inputs settings]
    set parts [dict create switches $switches capacitors [capacitors $settings [dict get $checks compensation]] \
        instances [instances $settings [dict get $result devices] $switches] \
        nodes [nodes [dict get $result design] [dict get $checks states tt]]]
    set check [sourb::switch::run $kit $inputs $checks $switches [dict get $parts instances] $line]
    dict set parts switch_check [dict get $check saved]

    set report [list "command: $line" "kit: [dict get $inputs fit version]"]
    lappend report {*}[report_core $inputs $result]
    lappend report {*}[report_junction $inputs $forecast]
    lappend report {*}[report_budget $inputs $result]
    lappend report {*}[report_devices $result $checks]
    lappend report {*}[report_loop $inputs $checks $forecast]
    lappend report {*}[report_parts $parts]
    lappend report {*}[dict get $check report]
    lappend report {*}[report_predictions $forecast]

    set failing [concat [dict get $checks failing] [dict get $forecast failing] [dict get $check failing]]
    if {[llength $failing]} {
        error "[join $report \n]\nsize fails: [join $failing {; }]"
    }
    # Hold the budget as the kit draws it against the draft's own simulated nominal
    set lines [content $inputs $result $checks $forecast $parts $line]
    set drawn [sourb::budget::run $kit $inputs $result [sourb::evaluate [join $lines \n] size] $line]
    lappend report {*}[sourb::budget::report $drawn $forecast $settings]
    dict for {set budget} [dict get $drawn sets] {
        lappend lines [list dict set size drawn $set [dict remove $budget terms samples]]
        lappend lines [list dict set size drawn $set terms [dict get $budget terms]]
        lappend lines [list dict set size samples $set [dict get $budget samples]]
    }
    lappend lines [list dict set size simulated [dict get $drawn nominal]]
    lappend lines [list dict set size checks [dict get $drawn checks]]
    save [dict get $inputs kit] $lines
    lappend report "size: [file join build [dict get $inputs kit] size.tcl]"
    return [join $report \n]
}
