# TC budget as the kit draws it

package require math::special

namespace eval sourb::budget {
    # Temperatures of the PNP tables and of the three-point figures, C
    variable temps {-40 27 125}

    # Resistor sets that are judged: signoff's flat set and the own check's micro-binned set
    variable sets {flat micro}

    # Greatest relative difference of a sensitivity from its second run
    variable agreement 0.2

    # Sensitivity in ppm/K per sigma under which a term and its second run are not compared
    variable floor 1.0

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
    set designs {}
    set tables {}
    set terms {}
    foreach set $sets {
        set design [sourb::size::design $inputs [sourb::size::units $inputs $set] [dict get $result counts] \
            [dict get $result mid] [list lambda [dict get $result lambda]]]
        set table [ratios $kit [file join $base pnp_$set] [points $design] $constants]
        dict set designs $set $design
        dict set tables $set $table
        dict set terms $set [terms $design $nominal [dict get $result sigmas] $constants $table]
    }

    # Hold every sensitivity against a second run of the flat draft at tt
    variable floor
    set design [dict get $designs flat]
    set moves [moves $inputs $result $size $design $constants [dict get $tables flat]]
    sourb::need [dict get $kit sensitivity] {spread} "the kit's sensitivity settings"
    set codes [codes [dict get $simulated flat] [dict get $kit sensitivity spread] [dict get $settings bits]]
    set runs [sourb::sensitivity::run $kit $size [lindex [dict get $draft cells] 1] $codes \
        [dict map {term entry} $moves {dict get $entry move}] [file join $base sensitivity]]
    lassign [checks $moves $runs [sourb::core::trim $design $nominal] $nominal $floor] checks failing

    # Take a term that misses its second run at the second run's size in both sets, since the
    # budget must describe the kit's own simulation
    set taken {}
    dict for {term row} $checks {
        if {[dict get $row verdict] eq "misses"} {
            set scale [expr {abs([dict get $row simulated] / [dict get $row tool])}]
            lappend taken $term
            foreach set $sets {
                foreach key {tc slope intercept three_slope three_intercept} {
                    dict set terms $set $term $key [expr {$scale * [dict get $terms $set $term $key]}]
                }
                dict set terms $set $term scale $scale
            }
        }
    }

    # Close the budget of each set on its simulated nominal
    set budgets {}
    foreach set $sets {
        set figures [dict get $simulated $set]
        set budget [close [dict get $terms $set] [dict get $figures tc_ppm] [dict get $settings tc_limit] \
            [dict get $settings sigma] [dict get $sampled count] [dict get $sampled ratio]]
        dict set budget terms [dict get $terms $set]
        dict set budget samples [dict create slope_mean [dict get $figures slope_ppm] \
            slope_sigma [dict get $budget slope_sigma] intercept_mean [dict get $figures intercept_v] \
            intercept_sigma [dict get $budget intercept_sigma] fixed [dict get $budget fixed] \
            limit [dict get $settings tc_limit] factor [dict get $settings sigma]]
        dict set budgets $set $budget
    }
    return [dict create sets $budgets nominal $simulated table $tables constants $constants draft $draft \
        codes $codes checks $checks failing $failing taken $taken unmoved [dict get $runs unmoved] moves $moves]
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

    # Print each sensitivity beside its second run
    set unmoved [dict get $drawn unmoved]
    lappend report [format "sensitivities against second runs of the flat draft at tt, each moved by one sigma, codes %s, trimmed exactly at 27 C (unmoved: code %.3f, slope %+.3f ppm/K), end slope change over -40, 27 and 125 C in ppm/K:" \
        [join [dict get $drawn codes] " and "] [dict get $unmoved code] [dict get $unmoved slope_ppm]]
    lappend report [format "  %-15s %-8s %10s %10s %7s  %s" term move tool "2nd run" ratio verdict]
    set names [dict merge $labels {bias "MN0 bias diode" tail_copy "MP5 tail copy" cascode_bias "MPB cascode bias"
        source_bias "MSB source bias" switches "trim switches"}]
    dict for {term row} [dict get $drawn checks] {
        set tool [dict get $row tool]
        set ratio [dict get $row ratio]
        lappend report [format "  %-15s %-8s %10s %+10.3f %7s  %s" [dict get $names $term] \
            [dict get $drawn moves $term move kind] [expr {$tool eq "" ? "no term" : [format %+.3f $tool]}] \
            [dict get $row simulated] [expr {$ratio eq "" ? "" : [format %.3f $ratio]}] [dict get $row verdict]]
    }

    # Name the terms that the budget takes from their second runs
    foreach term [dict get $drawn taken] {
        lappend report [format "  %s misses its second run, so the budget takes it %.3f times the tool's figure, the second run's size" \
            [dict get $names $term] [dict get $drawn sets flat terms $term scale]]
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

    # Print the odds of every sample passing at both sigmas
    set sampled [dict get $settings sampled]
    foreach set $sets {
        set budget [dict get $drawn sets $set]
        lappend report [format "  %s: odds that %d of %d samples pass %g ppm/K: %.3f at the budget's sigma, %.3f at %.3f times it (%s)" \
            $set [dict get $sampled count] [dict get $sampled count] [dict get $budget limit] [dict get $budget odds] \
            [dict get $budget odds_sampled] [dict get $sampled ratio] [dict get $sampled run]]
    }
    return $report
}

# Return the ngspice expression of a PNP offset {a b c d} over temper, in volts
proc sourb::budget::expression {coefficients kq tnom} {
    set tr $sourb::core::tr
    lassign $coefficients a b c d
    set temp "(temper+273.15)"
    return [format "%.10g*%s*(%.10g+%.10g*ln(%s/%.10g)+%.10g*(%s-%.10g)+%.10g*(%s-%.10g)*(%s-%.10g))" \
        $kq $temp $a $b $temp $tnom $c $temp $tr $d $temp $tr $temp $tr]
}

# Return the pair sigma of VT of one sized device role, V
proc sourb::budget::threshold {inputs result role} {
    set device [dict get $result devices $role]
    return [expr {[sourb::size::coefficient $inputs [dict get $device device]] / sqrt([dict get $device area])}]
}

# Return the second runs of the budget: for each term {move MOVE model CHANGED signed 0|1},
# the move of the schematic's copy, the design that the tool moves the same way (or none for
# a group that the budget leaves out), and whether the two are compared with their signs. The
# amplifier's sources, loads and folded cascodes and the core cascodes reach the output through
# a referral that carries no sign, so only their magnitudes are compared.
proc sourb::budget::moves {inputs result size design constants table} {
    set sigmas [dict get $result sigmas]
    set counts [dict get $result counts]
    set units [sourb::size::units $inputs flat]
    set body [lindex [dict get $units body] 0]
    set moves {}

    # Move the amplifier and the mirrors
    dict set moves input [dict create move [dict create kind gate instances XMI2 value [dict get $sigmas input]] \
        model [sourb::size::perturb $design vos [dict get $sigmas input]] signed 1]
    foreach {term role instances} {source source XMS2_* load load XML2_* fold fold XMF2} {
        dict set moves $term [dict create move [dict create kind gate instances $instances \
            value [threshold $inputs $result $role]] model [sourb::size::perturb $design vos [dict get $sigmas $term]] signed 0]
    }
    foreach {term instances} {e21 XMP2_* e31 XMP3_* e41 XMP4} {
        dict set moves $term [dict create move [dict create kind width instances $instances value [dict get $sigmas $term]] \
            model [sourb::size::perturb $design $term [dict get $sigmas $term]] signed 1]
    }
    foreach {term sense instance} {c21 e21 XMC2 c31 e31 XMC3 c41 e41 XMC4} {
        dict set moves $term [dict create move [dict create kind gate instances $instance \
            value [threshold $inputs $result cascode]] model [sourb::size::perturb $design $sense [dict get $sigmas $term]] signed 0]
    }

    # Move one end of each resistor pair by its sigma, which the tool moves the same way
    foreach {term key instance terminal count} {rout rout XROUT_1 vref rout r1 r1b XR1B_1 b r1 r4 r4b XR4B_1 b r4} {
        set sigma [dict get $sigmas $term]
        dict set moves $term [dict create move [dict create kind series instances $instance terminal $terminal \
            value [expr {$sigma * $body * [dict get $counts $count]}]] \
            model [sourb::size::stretch $design $key [expr {1 + $sigma}]] signed 1]
    }

    # Move each PNP by a source in series with its emitter
    set kq [dict get $design junction kq]
    set tnom [dict get $constants tnom]
    set n [dict get $design n]
    foreach {device port} {q1 a q2 e2 q3 e3} {
        set share [expr {$device eq "q2" ? 1.0 / sqrt($n) : 1.0}]
        foreach {kind key} [kinds $constants] {
            set coefficients [coefficients $kind [expr {[dict get $constants $key] * $share}] $constants [dict get $table $device]]
            set changed $design
            dict set changed pnp tnom $tnom
            dict set changed pnp $device $coefficients
            dict set moves ${device}_$kind [dict create move [dict create kind emitter instances XQ terminal $port \
                value [expression $coefficients $kq $tnom]] model $changed signed 1]
        }
    }

    # Move the groups that the budget leaves out, each by its sigma of VT
    foreach {term role instances} {bias bias XMN0 tail_copy reference XMP5_* cascode_bias diode XMPB_* source_bias source_diode XMSB_*} {
        dict set moves $term [dict create move [dict create kind gate instances $instances \
            value [threshold $inputs $result $role]] model {} signed 0]
    }

    # Move every trim switch by the sigma of VT of the narrowest one
    set narrowest [lindex [lsort -real -index 1 [lmap {bit entry} [dict get $size switches bits] {
        list [dict get $entry device] [expr {[dict get $entry w] * [dict get $entry l]}]
    }]] 0]
    dict set moves switches [dict create move [dict create kind gate instances XMSW* \
        value [expr {[sourb::size::coefficient $inputs [lindex $narrowest 0]] / sqrt([lindex $narrowest 1])}]] \
        model {} signed 0]
    return $moves
}

# Return the two trim codes of the second runs, spread codes either side of the code that
# the nominal run chose and inside the trim
proc sourb::budget::codes {figures spread bits} {
    set code [expr {int([dict get $figures trim_code])}]
    set low [expr {max(0, min($code - $spread, (1 << $bits) - 1 - 2 * $spread))}]
    return [list $low [expr {$low + 2 * $spread}]]
}

# Return {verdict ratio reason} of one term against its second run: with no tool figure the
# run must stay under the floor; else the two must agree where either reaches the floor, with
# their signs or, where signed is 0, in magnitude
proc sourb::budget::verdict {term tool simulated signed floor} {
    if {![sourb::finite $simulated]} {
        error "$term: the second run's sensitivity '$simulated' is not a number"
    }
    if {$tool eq ""} {
        if {abs($simulated) < $floor} {
            return [list "under $floor" "" ""]
        }
        return [list "over $floor" "" [format "%s: the budget has no term, and its second run moves the slope by %+.3f ppm/K" \
            $term $simulated]]
    }
    if {![sourb::finite $tool]} {
        error "$term: the tool's sensitivity '$tool' is not a number"
    }
    if {abs($tool) < $floor && abs($simulated) < $floor} {
        return [list "both under $floor" "" ""]
    }
    set pair [expr {$signed ? [list $tool $simulated] : [list [expr {abs($tool)}] [expr {abs($simulated)}]]}]
    if {[catch {compare $term {*}$pair} ratio]} {
        set shown [expr {[lindex $pair 1] != 0 ? [lindex $pair 0] / [lindex $pair 1] : ""}]
        return [list misses $shown $ratio]
    }
    return [list agrees $ratio ""]
}

# Hold each term's sensitivity against its second run. Return {TERM {tool T simulated S ratio
# R verdict V}} and the reasons for failing.
proc sourb::budget::checks {moves runs trimmed nominal floor} {
    set table {}
    set failing {}
    dict for {term entry} $moves {
        set simulated [dict get $runs moves $term slope_change_ppm]
        set tool {}
        if {[dict get $entry model] ne ""} {
            set tool [dict get [effect $trimmed [dict get $entry model] $nominal] three_slope]
        }
        lassign [verdict $term $tool $simulated [dict get $entry signed] $floor] verdict ratio reason
        if {$reason ne ""} {
            lappend failing $reason
        }
        dict set table $term [dict create tool $tool simulated $simulated ratio $ratio verdict $verdict]
    }
    return [list $table $failing]
}
