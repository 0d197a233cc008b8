# TC budget as the kit draws it

package require math::special

namespace eval sourb::budget {
    # Temperatures of the PNP tables and of the three-point figures, C
    variable temps {-40 27 125}

    # Resistor sets that are judged: signoff's flat set and the own check's micro-binned set
    variable sets {flat micro}

    # Greatest relative difference of a sensitivity from its second run
    variable agreement 0.2

    # Labels of the budget's terms
    variable labels {input "MI1 to MI2" source "MS1 to MS2" load "ML1 to ML2" fold "MF1 to MF2" e21 "MP1 to MP2"
        e31 "MP3 to MP1" e41 "MP4 to MP1" c21 "MC1 to MC2" c31 "MC3 to MC1" c41 "MC4 to MC1" rout "R_OUT to R1"
        r1 "R1A to R1B" r4 "R4A to R4B" q1_is "Q1 IS" q1_xti "Q1 XTI" q1_bf "Q1 BF" q1_ise "Q1 ISE"
        q1_beta "Q1 beta" q2_is "Q2 IS" q2_xti "Q2 XTI" q2_bf "Q2 BF" q2_ise "Q2 ISE" q2_beta "Q2 beta"
        q3_is "Q3 IS" q3_xti "Q3 XTI" q3_bf "Q3 BF" q3_ise "Q3 ISE" q3_beta "Q3 beta"}
}

# Return the PNP constants of the mismatch file: the sigmas of the IS and beta variables,
# NF, XTI, the card's tnom in kelvin, the terms of its ISE current, and how ngspice draws them
proc sourb::budget::constants {inputs} {
    set mismatch [dict get $inputs mismatch]
    if {![dict exists $mismatch pnp]} {
        error "mismatch file has no pnp entry: run bin/sourb gmid [dict get $inputs kit]"
    }
    set entry [dict get $mismatch pnp]
    set result {}
    foreach key {sigma_is sigma_bf nf xti tnom_c ise ne eg xtb} {
        if {![dict exists $entry $key] || ![sourb::finite [dict get $entry $key]]} {
            error "mismatch file: pnp $key is missing or not a number"
        }
        dict set result $key [dict get $entry $key]
    }
    foreach key {sigma_is sigma_bf nf} {
        if {[dict get $result $key] <= 0} {
            error "mismatch file: pnp $key [dict get $result $key] is not positive"
        }
    }
    if {![dict exists $entry draws] || [dict get $entry draws] ni {joint separate}} {
        error "mismatch file: pnp draws is missing or not joint or separate"
    }
    dict set result draws [dict get $entry draws]
    dict set result tnom [expr {[dict get $result tnom_c] + 273.15}]
    return $result
}

# Return the deck that reads VBE and IB/IE of one kit PNP unit, base and collector at ground
# through a 0 V source in the base, at each point {name celsius current}
proc sourb::budget::ratio_deck {kit points} {
    set model [dict get $kit pnp model]
    set pins [dict get $kit pnp pins]
    set lines [list "* SOURB PNP base current at the design's emitter currents, [dict get $kit name]"]
    lappend lines {*}[sourb::kit::models $kit [sourb::kit::named $kit tt]]
    lappend lines [sourb::fit::options $kit]
    set index 0
    foreach point $points {
        lassign $point name celsius current
        if {![sourb::finite $current] || $current <= 0 || ![sourb::finite $celsius]} {
            error "PNP point $name at '$celsius' C and '$current' A is not a positive current at a temperature"
        }
        incr index
        lappend lines "ie$index 0 e$index dc $current" "vb$index b$index 0 dc 0" \
            "xq$index [string map [list c 0 b b$index e e$index] [join $pins]] $model"
    }

    # Solve one operating point per temperature, each device read at its own
    lappend lines ".control" "set numdgt=10"
    foreach celsius [lsort -unique -real [lmap point $points {lindex $point 1}]] {
        lappend lines "option temp=$celsius" "op"
        set index 0
        foreach point $points {
            incr index
            lassign $point name at current
            if {$at == $celsius} {
                lappend lines "let vbe_$name = v(e$index)" "let ratio_$name = i(vb$index) / $current" \
                    "print vbe_$name ratio_$name"
            }
        }
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Return the points of the ratio table: Q1, one Q2 unit and Q3 at their emitter currents in a
# design at each temperature
proc sourb::budget::points {design} {
    variable temps
    set n [dict get $design n]
    set points {}
    foreach celsius $temps {
        set solution [sourb::core::solve $design $celsius]
        set tag [string map {- m} $celsius]
        lappend points [list q1_$tag $celsius [dict get $solution iq1]] \
            [list q2_$tag $celsius [expr {[dict get $solution iq2] / $n}]] \
            [list q3_$tag $celsius [dict get $solution iq3]]
    }
    return $points
}

# Run the ratio deck and return {device {celsius {current vbe ratio share} ...} ...}, with
# share the part of IE that the card's ISE current carries
proc sourb::budget::ratios {kit folder points constants} {
    set values [sourb::spice::run $folder [ratio_deck $kit $points] {vbe_* ratio_*} [sourb::kit::init $kit]]
    set table {}
    foreach point $points {
        lassign $point name celsius current
        foreach key {vbe ratio} {
            if {![dict exists $values ${key}_$name]} {
                error "the PNP ratio run [file join $folder output.txt] printed no ${key}_$name"
            }
        }
        set ratio [dict get $values ratio_$name]
        if {$ratio <= 0 || $ratio >= 1} {
            error "IB/IE of $name is $ratio, not between 0 and 1"
        }
        set vbe [dict get $values vbe_$name]
        set share [sourb::mismatch::ise_share $constants $current $vbe [expr {$celsius + 273.15}]]
        if {$share < 0 || $share > $ratio} {
            error "the ISE current of $name is [format %.4f $share] of IE, outside 0 to IB/IE $ratio"
        }
        regexp {^(q[123])_} $name -> device
        dict set table $device $celsius [list $current $vbe $ratio $share]
    }
    return $table
}

# Return {c0 c1 c2} of the parabola c0 + c1 x + c2 x^2 through three points {x y}
proc sourb::budget::parabola {points} {
    if {[llength $points] != 3} {
        error "a parabola needs three points, not [llength $points]"
    }
    lassign $points p1 p2 p3
    lassign $p1 x1 y1
    lassign $p2 x2 y2
    lassign $p3 x3 y3
    if {$x1 == $x2 || $x2 == $x3 || $x1 == $x3} {
        error "the parabola's points share an abscissa"
    }
    set d1 [expr {$y1 / (($x1 - $x2) * ($x1 - $x3))}]
    set d2 [expr {$y2 / (($x2 - $x1) * ($x2 - $x3))}]
    set d3 [expr {$y3 / (($x3 - $x1) * ($x3 - $x2))}]
    set c2 [expr {$d1 + $d2 + $d3}]
    set c1 [expr {-($d1 * ($x2 + $x3) + $d2 * ($x1 + $x3) + $d3 * ($x1 + $x2))}]
    set c0 [expr {$d1 * $x2 * $x3 + $d2 * $x1 * $x3 + $d3 * $x1 * $x2}]
    return [list $c0 $c1 $c2]
}

# Return the offset coefficients {a b c d} of a PNP for a move of delta in one of its model
# variables: is (IS alone, or IS with XTI where the draws are joint), xti (XTI alone), bf
# and ise (the parts of IB/IE that BF and ISE carry), or beta (all of IB/IE, joint draws).
# A part of IB/IE comes from its three tabled temperatures.
proc sourb::budget::coefficients {kind delta constants {table {}}} {
    set nf [dict get $constants nf]
    set xti [dict get $constants xti]
    switch -- $kind {
        is {
            set tilt [expr {[dict get $constants draws] eq "joint" ? -$nf * $delta * $xti : 0.0}]
            return [list [expr {-$nf * $delta}] $tilt 0.0 0.0]
        }
        xti {
            return [list 0.0 [expr {-$nf * $delta * $xti}] 0.0 0.0]
        }
        bf - ise - beta {
            set points [lmap {celsius entry} $table {
                lassign $entry current vbe ratio share
                switch -- $kind {
                    bf {set part [expr {$ratio - $share}]}
                    ise {set part $share}
                    beta {set part $ratio}
                }
                list [expr {$celsius + 273.15 - $sourb::core::tr}] $part
            }]
            lassign [parabola $points] r0 r1 r2
            return [list [expr {$nf * $delta * $r0}] 0.0 [expr {$nf * $delta * $r1}] [expr {$nf * $delta * $r2}]]
        }
        default {error "PNP move '$kind' is not is, xti, bf, ise or beta"}
    }
}

# Return the PNP moves of the kit's draws, each {kind sigma key}: ngspice draws each use of
# a subcircuit parameter that holds AGAUSS afresh, so IS, XTI, BF and ISE move apart
proc sourb::budget::kinds {constants} {
    if {[dict get $constants draws] eq "joint"} {
        return {is sigma_is beta sigma_bf}
    }
    return {is sigma_is xti sigma_is bf sigma_bf ise sigma_bf}
}

# Return the value of an entry of a curve {celsius value} at a temperature
proc sourb::budget::at {curve celsius} {
    foreach point $curve {
        if {[lindex $point 0] == $celsius} {
            return [lindex $point 1]
        }
    }
    error "the curve has no point at $celsius C"
}

# Return the three-point figures of a curve after a trim: the end slope in ppm/K of the
# nominal, and the 0 K intercept of the 27 C tangent of the parabola through -40, 27 and 125 C
proc sourb::budget::three {values nominal} {
    variable temps
    set points [lmap celsius $temps value $values {list [expr {$celsius + 273.15}] $value}]
    lassign [parabola $points] c0 c1 c2
    set temp [expr {27 + 273.15}]
    set slope [expr {$c1 + 2 * $c2 * $temp}]
    set value [expr {$c0 + $c1 * $temp + $c2 * $temp * $temp}]
    set span [expr {[lindex $temps end] - [lindex $temps 0]}]
    return [dict create slope [expr {1e6 * ([lindex $values end] - [lindex $values 0]) / ($nominal * $span)}] \
        intercept [expr {$value - $temp * $slope}]]
}

# Return what a change of a design does after an exact trim of both at 27 C: the box TC of
# the difference, its end slope and the change of the 0 K tangent intercept, each also on
# the three temperatures alone
proc sourb::budget::effect {trimmed changed nominal} {
    variable temps
    set moved [sourb::core::trim $changed $nominal]
    set base [sourb::core::curve $trimmed]
    set other [sourb::core::curve $moved]
    set difference [lmap point $other twin $base {
        list [lindex $point 0] [expr {[lindex $point 1] - [lindex $twin 1]}]
    }]
    set first [lindex $temps 0]
    set last [lindex $temps end]
    set slope [expr {1e6 * ([at $difference $last] - [at $difference $first]) / ($nominal * ($last - $first))}]
    set three_base [three [lmap celsius $temps {sourb::core::value $trimmed $celsius}] $nominal]
    set three_moved [three [lmap celsius $temps {sourb::core::value $moved $celsius}] $nominal]
    return [dict create tc [sourb::model::box $difference $nominal] slope $slope \
        intercept [expr {[sourb::core::intercept $moved] - [sourb::core::intercept $trimmed]}] \
        three_slope [expr {[dict get $three_moved slope] - [dict get $three_base slope]}] \
        three_intercept [expr {[dict get $three_moved intercept] - [dict get $three_base intercept]}]]
}

# Return every term of a design at one sigma: the sized matched devices and resistors with
# their sigmas, and the IS and beta variables of Q1, the Q2 group and Q3
proc sourb::budget::terms {design nominal sigmas constants table} {
    set trimmed [sourb::core::trim $design $nominal]
    set terms {}
    dict for {term sense} $sourb::size::senses {
        set sigma [dict get $sigmas $term]
        set changed [sourb::size::perturb $design $sense $sigma]
        dict set terms $term [dict merge [effect $trimmed $changed $nominal] [dict create sigma $sigma]]
    }
    set n [dict get $design n]
    foreach device {q1 q2 q3} {
        set units [expr {$device eq "q2" ? $n : 1}]
        foreach {kind key} [kinds $constants] {
            set sigma [expr {[dict get $constants $key] / sqrt($units)}]
            set changed $design
            dict set changed pnp tnom [dict get $constants tnom]
            dict set changed pnp $device [coefficients $kind $sigma $constants [dict get $table $device]]
            dict set terms ${device}_$kind [dict merge [effect $trimmed $changed $nominal] [dict create sigma $sigma]]
        }
    }
    return $terms
}

# Return the root sum of squares of one figure over the terms
proc sourb::budget::rss {terms key} {
    set sum 0.0
    dict for {term entry} $terms {
        set value [dict get $entry $key]
        if {![sourb::finite $value]} {
            error "term $term has $key '$value', not a number"
        }
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum)}]
}

# Return the odds that every one of count samples passes a limit when each reads the fixed
# part plus |x|, x normal of mean 0 and the given sigma
proc sourb::budget::odds {fixed sigma limit count} {
    if {$sigma <= 0} {
        error "sigma $sigma is not positive"
    }
    set room [expr {$limit - $fixed}]
    if {$room <= 0} {
        return 0.0
    }
    return [expr {[math::special::erf [expr {$room / ($sigma * sqrt(2.0))}]] ** $count}]
}

# Return the draft cells and tempco bench of a sizing, written into a folder
proc sourb::budget::draft {kit size command folder} {
    file mkdir $folder
    set cells [list [sourb::netlist::array $kit $command] [sourb::netlist::bandgap $kit $size $command]]
    set bench [sourb::netlist::tempco $kit $size $command]
    foreach name {pnp_array bandgap} text $cells {
        sourb::write [file join $folder $name.spice] $text
    }
    sourb::write [file join $folder tempco.sp] $bench
    return [dict create cells $cells bench $bench]
}

# Run the draft's tempco bench at tt with each resistor set and return its figures per set
proc sourb::budget::nominal {kit draft folder} {
    variable sets
    set corner [sourb::kit::named $kit tt]
    set bench [dict get $draft bench]
    set cells [dict get $draft cells]
    foreach set $sets {
        switch -- $set {
            flat {set deck [sourb::bench::compose $bench [sourb::bench::header $kit $corner] $cells]}
            micro {set deck [sourb::check::deck $kit $corner $bench $cells]}
        }
        sourb::spice::prepare [file join $folder $set] $deck [sourb::kit::init $kit]
    }
    sourb::spice::batch $folder $sets nominal
    set figures {}
    foreach set $sets {
        dict set figures $set [figures [file join $folder $set] $set]
    }
    return $figures
}

# Return the figures of one nominal tempco run, failing on a missing or garbled one
proc sourb::budget::figures {folder set} {
    set output [file join $folder output.txt]
    set values [sourb::spice::figures $folder [sourb::netlist::tempco_figures]]
    foreach key {trim_code tc_ppm slope_ppm intercept_v vref_v} {
        if {![dict exists $values $key]} {
            error "the nominal tempco run with the $set resistors printed no $key (see $output)"
        }
        if {![sourb::finite [dict get $values $key]]} {
            error "the nominal tempco run with the $set resistors printed $key = '[dict get $values $key]', not a number (see $output)"
        }
    }
    return $values
}

# Return the ratio of the tool's sensitivity to its second run's, failing when they differ in
# sign or by more than the agreement
proc sourb::budget::compare {term tool simulated} {
    variable agreement
    foreach {name value} [list tool $tool "second run" $simulated] {
        if {![sourb::finite $value]} {
            error "$term: the $name's sensitivity '$value' is not a number"
        }
    }
    if {$simulated == 0} {
        error "$term: the second run moves nothing"
    }
    set ratio [expr {double($tool) / $simulated}]
    if {$ratio < 1 - $agreement || $ratio > 1 + $agreement} {
        error [format "%s: the tool's %+.3f ppm/K per sigma is %.3f times the second run's %+.3f, outside %.0f%%" \
            $term $tool $ratio $simulated [expr {100 * $agreement}]]
    }
    return $ratio
}

# Return the budget of one resistor set: the simulated nominal as the fixed part, every term
# at one sigma, the sums against the limit and the odds that count samples all pass
proc sourb::budget::close {terms fixed limit factor count ratio} {
    set rss [rss $terms tc]
    set total [expr {$fixed + $factor * $rss}]
    return [dict create fixed $fixed rss $rss total $total limit $limit factor $factor \
        verdict [expr {$total <= $limit ? "closes" : "misses"}] \
        slope_sigma [rss $terms slope] intercept_sigma [rss $terms intercept] \
        odds [odds $fixed $rss $limit $count] odds_sampled [odds $fixed [expr {$rss * $ratio}] $limit $count]]
}

# Simulate the draft's nominal with each resistor set, take every term of the budget and
# return {sets {SET {...}} nominal {...} table {...}}
proc sourb::budget::run {kit inputs result size command} {
    variable sets
    set name [dict get $inputs kit]
    set settings [dict get $inputs settings]
    set nominal [dict get $settings vref]
    set sampled [dict get $settings sampled]
    sourb::need $sampled {ratio count run} "the sizing input's sampled figure"
    set base [sourb::kit::build $name size]
    set draft [draft $kit $size $command [file join $base draft]]
    set simulated [nominal $kit $draft [file join $base nominal]]
    set constants [constants $inputs]
    set budgets {}
    set tables {}
    foreach set $sets {
        set design [sourb::size::design $inputs [sourb::size::units $inputs $set] [dict get $result counts] \
            [dict get $result mid] [list lambda [dict get $result lambda]]]
        set table [ratios $kit [file join $base pnp_$set] [points $design] $constants]
        set terms [terms $design $nominal [dict get $result sigmas] $constants $table]
        set figures [dict get $simulated $set]
        set budget [close $terms [dict get $figures tc_ppm] [dict get $settings tc_limit] [dict get $settings sigma] \
            [dict get $sampled count] [dict get $sampled ratio]]
        dict set budget terms $terms
        dict set budget samples [dict create slope_mean [dict get $figures slope_ppm] \
            slope_sigma [dict get $budget slope_sigma] intercept_mean [dict get $figures intercept_v] \
            intercept_sigma [dict get $budget intercept_sigma] fixed [dict get $budget fixed] \
            limit [dict get $settings tc_limit] factor [dict get $settings sigma]]
        dict set budgets $set $budget
        dict set tables $set $table
    }
    return [dict create sets $budgets nominal $simulated table $tables constants $constants draft $draft]
}

# Return the report lines of the budget as the kit draws it
proc sourb::budget::report {drawn forecast settings} {
    variable labels
    variable sets
    set report {}
    set constants [dict get $drawn constants]
    lappend report [format "PNP mismatch in the kit's model: IS and XTI %.4f%%, BF, ISE and VAF %.3f%% per unit, drawn %s (NF %.4f, XTI %.2f, tnom %.1f C)" \
        [expr {100 * [dict get $constants sigma_is]}] [expr {100 * [dict get $constants sigma_bf]}] \
        [dict get $constants draws] [dict get $constants nf] [dict get $constants xti] [dict get $constants tnom_c]]
    lappend report "PNP units at the design's emitter currents, tt, IB/IE for the beta term:"
    lappend report [format "  %-5s %4s %10s %10s %8s %8s" set T/C device I/uA IB/IE ISE/IE]
    foreach set $sets {
        dict for {device entry} [dict get $drawn table $set] {
            dict for {celsius row} $entry {
                lassign $row current vbe ratio share
                lappend report [format "  %-5s %4d %10s %10.4f %8.4f %8.4f" $set $celsius $device [expr {1e6 * $current}] \
                    $ratio $share]
            }
        }
    }

    # Print the predicted and the simulated nominal side by side
    lappend report "nominal at tt, the draft's tempco bench at its own code against the prediction after an exact trim:"
    lappend report [format "  %-6s %5s %13s %13s %13s %15s %15s" set code "simulated TC" "predicted TC" "sim slope" "sim intercept" "pred intercept"]
    foreach set $sets {
        set figures [dict get $drawn nominal $set]
        set prediction [dict get $forecast predictions $set]
        lappend report [format "  %-6s %5d %13.2f %13.2f %+13.2f %15.5f %15.5f" $set [dict get $figures trim_code] \
            [dict get $figures tc_ppm] [dict get $prediction trimmed_tc] [dict get $figures slope_ppm] \
            [dict get $figures intercept_v] [dict get $prediction trimmed_intercept]]
    }

    # Tabulate every term of both sets
    lappend report "TC budget as the kit draws it, per sigma after an exact trim at 27 C (box TC, signed end slope in ppm/K, 0 K intercept in mV):"
    lappend report [format "  %-15s %11s %8s %8s %9s %8s %8s %9s" term sigma "flat TC" slope "V0/mV" "micro TC" slope "V0/mV"]
    set first [dict get $drawn sets [lindex $sets 0] terms]
    dict for {term entry} $first {
        set line [format "  %-15s %11.4g" [dict get $labels $term] [dict get $entry sigma]]
        foreach set $sets {
            set value [dict get $drawn sets $set terms $term]
            append line [format " %8.2f %+8.2f %+9.3f" [dict get $value tc] [dict get $value slope] \
                [expr {1e3 * [dict get $value intercept]}]]
        }
        lappend report $line
    }
    foreach set $sets {
        set budget [dict get $drawn sets $set]
        lappend report [format "  %s: simulated nominal %.2f + %g x %.2f = %.2f ppm/K against %g, the budget %s; sigma of the end slope %.2f ppm/K, of the intercept %.3f mV" \
            $set [dict get $budget fixed] [dict get $budget factor] [dict get $budget rss] [dict get $budget total] \
            [dict get $budget limit] [dict get $budget verdict] [dict get $budget slope_sigma] \
            [expr {1e3 * [dict get $budget intercept_sigma]}]]
    }
    set sampled [dict get $settings sampled]
    foreach set $sets {
        set budget [dict get $drawn sets $set]
        lappend report [format "  %s: odds that %d of %d samples pass %g ppm/K: %.3f at the budget's sigma, %.3f at %.3f times it (%s)" \
            $set [dict get $sampled count] [dict get $sampled count] [dict get $budget limit] [dict get $budget odds] \
            [dict get $budget odds_sampled] [dict get $sampled ratio] [dict get $sampled run]]
    }
    return $report
}
