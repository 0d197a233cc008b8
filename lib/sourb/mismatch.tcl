# Mismatch Monte Carlo

namespace eval sourb::mismatch {
    # Width of every statistical bound, in standard errors
    variable spread 3.0
}

# Return the sample standard deviation of a list of numbers
proc sourb::mismatch::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a standard deviation needs two values or more, not $count"
    }
    foreach value $values {
        if {![sourb::finite $value]} {
            error "'$value' is not a finite number"
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Return the standard error of the log of one sample standard deviation of normal data
proc sourb::mismatch::log_error {samples} {
    return [expr {1.0 / sqrt(2.0 * ($samples - 1))}]
}

# Return the Pelgrom coefficient of a pair from its sigma and drawn size in um
proc sourb::mismatch::pelgrom {sigma width length} {
    return [expr {$sigma * sqrt($width * $length)}]
}

# Return the sigma of a pair difference that a single-device constant predicts
proc sourb::mismatch::pair_sigma {constant width length} {
    return [expr {sqrt(2.0) * $constant / sqrt($width * $length)}]
}

# Return the sigma of a resistor pair's dR/R when both heads carry a share of R.
# Each head draws its own AGAUSS term, so each holds half the share with its own sigma.
proc sourb::mismatch::resistor_sigma {body head share width length} {
    set variance [expr {((1 - $share) * $body) ** 2 / ($width * $length)
        + 2 * ($share / 2 * $head) ** 2 / $width}]
    return [expr {sqrt(2.0 * $variance)}]
}

# Return the mismatch section of a kit, or fail naming the kit
proc sourb::mismatch::settings {kit} {
    set name [dict get $kit name]
    if {![dict exists $kit mismatch]} {
        error "kit $name has no mismatch section (kits/$name.tcl)"
    }
    set settings [dict get $kit mismatch]
    foreach key {seed samples file devices} {
        if {![dict exists $settings $key]} {
            error "the mismatch section of kit $name has no $key"
        }
    }
    foreach key {seed samples} {
        if {![string is integer -strict [dict get $settings $key]] || [dict get $settings $key] < 2} {
            error "the mismatch $key of kit $name is '[dict get $settings $key]', not a whole number of 2 or more"
        }
    }
    dict for {device entry} [dict get $settings devices] {
        foreach key {model type sizes current parameter} {
            if {![dict exists $entry $key]} {
                error "mismatch device $device of kit $name has no $key"
            }
        }
        if {[dict get $entry type] ni {n p r}} {
            error "mismatch device $device of kit $name has type '[dict get $entry type]', not n, p or r"
        }
        if {[dict get $entry type] eq "r"} {
            foreach key {head nodes} {
                if {![dict exists $entry $key]} {
                    error "mismatch resistor $device of kit $name has no $key"
                }
            }
        }
        if {[llength [dict get $entry sizes]] != 2} {
            error "mismatch device $device of kit $name needs a reference size and a second size"
        }
    }
    return $settings
}

# Return the runs of a kit in job order, each with its device, size, folder and seed
proc sourb::mismatch::runs {kit} {
    set settings [settings $kit]
    set runs {}
    set folders {}
    set index 0
    dict for {device entry} [dict get $settings devices] {
        foreach size [dict get $entry sizes] which {reference second} {
            lassign $size width length
            set short [regsub {^.*__} [dict get $entry model] ""]
            set folder [string map {. p} "mismatch/${short}_w${width}_l${length}"]
            if {$folder in $folders} {
                error "mismatch runs $device and another share the folder $folder"
            }
            lappend folders $folder
            lappend runs [dict merge $entry [dict create device $device which $which \
                width $width length $length folder $folder \
                seed [expr {[dict get $settings seed] + $index}] \
                samples [dict get $settings samples]]]
            incr index
        }
    }
    return $runs
}

# Return the deck of one run: samples pairs, each device fed from its own current source
proc sourb::mismatch::deck {kit run} {
    set corner [sourb::kit::named $kit tt]
    dict with run {}
    set title [format "* SOURB mismatch Monte Carlo, %s, %s W = %s um L = %s um, %d pairs, seed %d" \
        [dict get $kit name] $model $width $length $samples $seed]
    set lines [list $title]
    lappend lines {*}[sourb::kit::models $kit $corner 1]
    lappend lines ".option seed=$seed"

    # Tighten the convergence test, because the default reltol is near the mV spread measured
    lappend lines ".option reltol=1e-7 vntol=1e-10"

    # Place the pairs
    if {$type eq "p"} {
        lappend lines "vrail rail 0 dc [dict get $corner vdd]"
    }
    for {set pair 1} {$pair <= $samples} {incr pair} {
        foreach side {a b} {
            set node d${side}_$pair
            switch -- $type {
                n {
                    lappend lines "i${side}_$pair 0 $node dc $current"
                    lappend lines "x${side}_$pair $node $node 0 0 $model w=$width l=$length"
                }
                p {
                    lappend lines "i${side}_$pair $node 0 dc $current"
                    lappend lines "x${side}_$pair $node $node rail rail $model w=$width l=$length"
                }
                r {
                    lappend lines "i${side}_$pair 0 $node dc $current"
                    lappend lines "x${side}_$pair $node 0 0 $model w=$width l=$length"
                }
            }
        }
    }

    # Print VGS or R of every device
    lappend lines ".control" "op"
    for {set pair 1} {$pair <= $samples} {incr pair} {
        foreach side {a b} {
            set node d${side}_$pair
            switch -- $type {
                n {lappend lines "let ${side}_$pair = v($node)"}
                p {lappend lines "let ${side}_$pair = v(rail) - v($node)"}
                r {lappend lines "let ${side}_$pair = v($node) / $current"}
            }
        }
        lappend lines "print a_$pair b_$pair"
    }

    # Print the heads' share of the first resistor
    if {$type eq "r"} {
        lassign $nodes first second
        lappend lines "let head = (v(da_1) - v(xa_1.$first) + v(xa_1.$second)) / v(da_1)" "print head"
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Return the PNP part of a kit's mismatch settings with the section's seed and samples, or
# an empty dictionary when the kit has none
proc sourb::mismatch::pnp_settings {kit} {
    set settings [settings $kit]
    if {![dict exists $settings pnp]} {
        return {}
    }
    set name [dict get $kit name]
    set pnp [dict get $settings pnp]
    foreach key {model subcircuit global variables draws currents temperatures} {
        if {![dict exists $pnp $key]} {
            error "the PNP mismatch section of kit $name has no $key"
        }
    }
    if {[dict get $pnp draws] ni {joint separate}} {
        error "the PNP mismatch draws of kit $name are '[dict get $pnp draws]', not joint or separate"
    }
    foreach key {is bf} {
        if {[catch {dict get $pnp variables $key} variable] || ![regexp {^[A-Za-z_]\w*$} $variable]} {
            error "the PNP mismatch variables of kit $name name no $key variable"
        }
    }
    if {![llength [dict get $pnp currents]]} {
        error "the PNP mismatch section of kit $name lists no current"
    }
    foreach current [dict get $pnp currents] {
        if {![sourb::finite $current] || $current <= 0} {
            error "PNP mismatch current '$current' of kit $name is not a positive number"
        }
    }
    if {![llength [dict get $pnp temperatures]]} {
        error "the PNP mismatch section of kit $name lists no temperature"
    }
    foreach celsius [dict get $pnp temperatures] {
        if {![sourb::finite $celsius] || $celsius <= -273.15} {
            error "PNP mismatch temperature '$celsius' C of kit $name is not above 0 K"
        }
    }
    return [dict merge $pnp [dict filter $settings key seed samples]]
}

# Return the mismatch_factor that the kit's mismatch models of tt set
proc sourb::mismatch::factor {kit} {
    set lines [sourb::kit::models $kit [sourb::kit::named $kit tt] 1]
    set found {}
    foreach line $lines {
        if {[regexp -nocase {^\.param\s+mismatch_factor\s*=\s*(\S+)\s*$} $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "the mismatch models of kit [dict get $kit name] set mismatch_factor [llength $found] times, not once"
    }
    set value [lindex $found 0]
    if {![sourb::finite $value]} {
        error "the mismatch models of kit [dict get $kit name] set mismatch_factor to '$value', not a number"
    }
    return $value
}

# Return the PNP mismatch constants and card values of a kit
proc sourb::mismatch::pnp_card {kit} {
    set pnp [pnp_settings $kit]
    if {![dict size $pnp]} {
        error "kit [dict get $kit name] has no PNP mismatch section"
    }
    return [card [sourb::kit::path [dict get $pnp subcircuit]] [sourb::kit::path [dict get $pnp global]] \
        [dict get $pnp model] [dict get $pnp variables] [factor $kit]]
}

# Return the PNP runs of a kit in job order after the other runs, each with its current,
# temperature, variant, folder and seed
proc sourb::mismatch::pnp_runs {kit} {
    set pnp [pnp_settings $kit]
    if {![dict size $pnp]} {
        return {}
    }
    set index [llength [runs $kit]]
    set short [regsub {^.*__} [dict get $pnp model] ""]
    set runs {}
    foreach current [dict get $pnp currents] {
        foreach celsius [dict get $pnp temperatures] {
            foreach variant {both is bf} {
                set folder [format "mismatch/%s_i%sn_t%s_%s" $short [string map {. p} [format %g [expr {1e9 * $current}]]] \
                    [string map {- m . p} $celsius] $variant]
                lappend runs [dict create model [dict get $pnp model] current $current celsius $celsius \
                    variant $variant folder $folder seed [expr {[dict get $pnp seed] + $index}] \
                    samples [dict get $pnp samples]]
                incr index
            }
        }
    }
    return $runs
}

# Return the deck of one PNP run: samples pairs, each unit fed from its own current source,
# all bases in one 0 V source that gives IB/IE, base and collector at ground
proc sourb::mismatch::pnp_deck {kit run card} {
    dict with run {}
    set names {both "both draws" is "the IS draw alone" bf "the beta draw alone"}
    if {![dict exists $names $variant]} {
        error "PNP mismatch variant '$variant' is not both, is or bf"
    }
    set title [format "* SOURB PNP mismatch Monte Carlo, %s, %s at %g A and %s C, %s, %d pairs, seed %d" \
        [dict get $kit name] $model $current $celsius [dict get $names $variant] $samples $seed]
    set lines [list $title]
    lappend lines {*}[sourb::kit::models $kit [sourb::kit::named $kit tt] 1]

    # Drop the other draw by its global constant, which this line after the library overrides
    switch -- $variant {
        is {lappend lines "* drop the beta draw" ".param [dict get $card variables bf parameter] = 0"}
        bf {lappend lines "* drop the IS draw" ".param [dict get $card variables is parameter] = 0"}
    }
    lappend lines ".option seed=$seed" [sourb::fit::options $kit] ".temp $celsius"

    # Place the pairs
    lappend lines "vbase base 0 dc 0"
    for {set pair 1} {$pair <= $samples} {incr pair} {
        foreach side {a b} {
            set wiring [dict create c 0 b base e e${side}_$pair]
            set nodes [lmap pin [dict get $card pins] {
                if {![dict exists $wiring $pin]} {
                    error "PNP subcircuit $model has a pin '$pin' besides c, b and e"
                }
                dict get $wiring $pin
            }]
            lappend lines "i${side}_$pair 0 e${side}_$pair dc $current"
            lappend lines "x${side}_$pair [join $nodes] $model"
        }
    }

    # Print VBE of every unit and the mean IB/IE
    lappend lines ".control" "op"
    for {set pair 1} {$pair <= $samples} {incr pair} {
        lappend lines "let a_$pair = v(ea_$pair)" "let b_$pair = v(eb_$pair)" "print a_$pair b_$pair"
    }
    lappend lines "let ratio = i(vbase) / ([expr {2 * $samples}] * $current)" "print ratio"
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Return the sigma in V that a variant's pair difference should have at a temperature in K,
# sqrt(2) times the VBE shift of one sigma of each draw, summed in squares over the draws.
# With draws joint, one draw moves is with xti and one moves bf with ise, as the card is
# written. With draws separate, each of those terms draws its own value: ngspice evaluates
# a subcircuit .param that holds AGAUSS afresh at each use (issue 435 of IHP-Open-PDK on GitHub), so is
# and xti move apart, and so do the ideal base current (bf) and the non-ideal one (ise),
# whose share of IE is share.
proc sourb::mismatch::pnp_expected {variant card draws ratio share temp} {
    set sqrt2 [expr {sqrt(2.0)}]
    set tnom [sourb::model::kelvin [dict get $card tnom_c]]
    lassign [lmap key {sigma_is sigma_bf nf xti} {dict get $card $key}] sigma_is sigma_bf nf xti
    switch -- $draws {
        joint {
            set is [expr {$sqrt2 * abs([is_shift $sigma_is $nf $xti $tnom $temp])}]
            set beta [expr {$sqrt2 * abs([beta_shift $sigma_bf $nf $ratio $temp])}]
        }
        separate {
            if {![sourb::finite $share] || $share < 0 || $share > $ratio} {
                error "the ISE share $share of IE is not from 0 up to IB/IE $ratio"
            }
            set plain [is_shift $sigma_is $nf 0.0 $tnom $temp]
            set tilt [expr {[is_shift $sigma_is $nf $xti $tnom $temp] - $plain}]
            set is [expr {$sqrt2 * hypot($plain, $tilt)}]
            set beta [expr {$sqrt2 * hypot([beta_shift $sigma_bf $nf [expr {$ratio - $share}] $temp], \
                [beta_shift $sigma_bf $nf $share $temp])}]
        }
        default {error "PNP draws '$draws' are not joint or separate"}
    }
    switch -- $variant {
        both {return [expr {hypot($is, $beta)}]}
        is {return $is}
        bf {return $beta}
        default {error "PNP mismatch variant '$variant' is not both, is or bf"}
    }
}

# Reduce the PNP runs of a kit and return the report lines, the failures and the entry of
# build/KIT/mismatch.tcl. Each run is judged against the draws that the kit names and
# printed beside the joint figure, the shift that one draw of each variable would give.
proc sourb::mismatch::pnp_reduce {kit base} {
    variable spread
    set runs [pnp_runs $kit]
    if {![llength $runs]} {
        return [dict create report {} failing {} entry {}]
    }
    set card [pnp_card $kit]
    set pnp [pnp_settings $kit]
    set draws [dict get $pnp draws]
    set samples [dict get $pnp samples]
    set report [list [format "pnp mismatch: %s, card %s in %s" [dict get $card model] [dict get $card card] \
        [dict get $card subcircuit]]]
    foreach key {is bf} {
        set variable [dict get $card variables $key]
        lappend report [format "pnp mismatch: sigma of %s %.4f%% = %g x %s %g (%s) x mismatch_factor %g" \
            [dict get $variable name] [expr {100 * [dict get $card sigma_$key]}] [dict get $variable factor] \
            [dict get $variable parameter] [dict get $variable value] [dict get $card global] [dict get $card mismatch_factor]]
    }
    lappend report [format "pnp mismatch: nf %g, xti %g, tref %g C, ise %g A, ne %g, eg %g, xtb %g; %d pairs a run, seeds %d to %d" \
        [dict get $card nf] [dict get $card xti] [dict get $card tnom_c] [dict get $card ise] [dict get $card ne] \
        [dict get $card eg] [dict get $card xtb] $samples [dict get [lindex $runs 0] seed] [dict get [lindex $runs end] seed]]
    lappend report "pnp mismatch: judged with $draws draws; joint is the figure of one draw moving is with xti and bf with ise"
    lappend report [format "%8s %6s %7s %10s %12s %7s %10s %7s %8s %8s" \
        I/nA T/C variant sigma/uV expected/uV ratio joint/uV ratio IB/IE ISE/IE]
    set failing {}
    set rows {}
    foreach run $runs {
        dict with run {}
        set what [format "pnp at %g A, %s C, %s" $current $celsius $variant]
        try {
            set read [pairs [file join $base $folder] q $samples]
        } on error {message} {
            error "$what: $message"
        }
        set sigma [sigma [dict get $read differences]]
        set ratio [dict get $read ratio]
        if {$ratio <= 0 || $ratio >= 1} {
            error "$what: IB/IE $ratio is not between 0 and 1"
        }
        set temp [sourb::model::kelvin $celsius]
        set share [ise_share $card $current [dict get $read mean] $temp]
        set expected [pnp_expected $variant $card $draws $ratio $share $temp]
        set joint [pnp_expected $variant $card joint $ratio $share $temp]
        if {[catch {agreement $what $sigma $expected $samples} message]} {
            lappend failing $message
        }
        lappend report [format "%8.4g %6s %7s %10.2f %12.2f %7.3f %10.2f %7.3f %8.4f %8.4f" [expr {1e9 * $current}] \
            $celsius $variant [expr {1e6 * $sigma}] [expr {1e6 * $expected}] [expr {$sigma / $expected}] \
            [expr {1e6 * $joint}] [expr {$sigma / $joint}] $ratio $share]
        lappend rows [list $current $celsius $variant $sigma $expected [expr {$sigma / $expected}] $joint $ratio $share $seed]
    }
    lappend report [format "pnp check: ln(measured / expected sigma) within %.1f / sqrt(2 x (%d - 1)) = %.3f for every run" \
        $spread $samples [expr {$spread * [log_error $samples]}]]
    set entry [dict create model [dict get $card model] card [dict get $card card] \
        subcircuit [dict get $card subcircuit] global [dict get $card global] \
        variables [dict get $pnp variables] draws $draws \
        factors [list is [dict get $card variables is factor] bf [dict get $card variables bf factor]] \
        parameters [list is [dict get $card variables is parameter] bf [dict get $card variables bf parameter]] \
        constants [list is [dict get $card variables is value] bf [dict get $card variables bf value]] \
        mismatch_factor [dict get $card mismatch_factor] \
        sigma_is [dict get $card sigma_is] sigma_bf [dict get $card sigma_bf]]
    foreach key {nf xti tnom_c ise ne eg xtb} {
        dict set entry $key [dict get $card $key]
    }
    dict set entry currents [dict get $pnp currents]
    dict set entry temperatures [dict get $pnp temperatures]
    dict set entry samples $samples
    dict set entry check_columns {current_a celsius variant sigma_v expected_v ratio joint_v ib_ie ise_ie seed}
    dict set entry check $rows
    return [dict create report $report failing $failing entry $entry]
}

# Return the run folders and decks of a kit's Monte Carlo, the PNP runs last
proc sourb::mismatch::jobs {kit} {
    set jobs [lmap run [runs $kit] {list [dict get $run folder] [deck $kit $run]}]
    set runs [pnp_runs $kit]
    if {[llength $runs]} {
        set card [pnp_card $kit]
        foreach run $runs {
            lappend jobs [list [dict get $run folder] [pnp_deck $kit $run $card]]
        }
    }
    return $jobs
}

# Return a number that a model file states by parameter name
proc sourb::mismatch::stated {file name} {
    set text [sourb::text $file "model parameter file"]
    set pattern "^\\s*(?:\\+|\\.param)\\s*[string map {. \\.} $name]\\s*=\\s*(\[^\\s;\]+)"
    set found [regexp -all -inline -line -nocase $pattern $text]
    if {![llength $found]} {
        error "$file states no parameter $name"
    }
    if {[llength $found] > 2} {
        error "$file states parameter $name more than once"
    }
    set value [lindex $found 1]
    if {![sourb::finite $value]} {
        error "$file states $name = '$value', which is not a plain number"
    }
    return $value
}

# Return the VBE shift at a fixed current when IS and XTI both move by the fraction delta,
# -nf (kT/q) delta (1 + xti ln(T/Tnom)), with the temperatures in K. Its xti part grows with
# ln(T/Tnom), so a trim at one temperature leaves it at every other.
proc sourb::mismatch::is_shift {delta nf xti tnom temp} {
    foreach {name value} [list delta $delta nf $nf xti $xti tnom $tnom temp $temp] {
        if {![sourb::finite $value]} {
            error "IS shift $name '$value' is not a number"
        }
    }
    if {$tnom <= 0 || $temp <= 0} {
        error "IS shift temperatures $tnom K and $temp K are not both above 0 K"
    }
    return [expr {-$nf * $sourb::model::kq * $temp * $delta * (1 + $xti * log(double($temp) / $tnom))}]
}

# Return the VBE shift at a fixed emitter current when the beta variable moves by the
# fraction delta, with base and collector grounded so that vaf plays no part. The card
# scales bf by (1 + delta) and ise by (1 - delta), so the whole base current falls by
# delta IB, the collector current takes it up, and VBE rises by nf (kT/q) delta IB/IE.
# This first-order form leaves out the delta^2 terms, the slower rise of the non-ideal base
# current (ise at ne above nf) with VBE, which makes the true shift about 1% larger at the
# SKY130 unit currents, and the change of the base current's drop across rb.
proc sourb::mismatch::beta_shift {delta nf ratio temp} {
    foreach {name value} [list delta $delta nf $nf ratio $ratio temp $temp] {
        if {![sourb::finite $value]} {
            error "beta shift $name '$value' is not a number"
        }
    }
    if {$ratio < 0 || $ratio >= 1} {
        error "beta shift IB/IE $ratio is not from 0 up to 1"
    }
    if {$temp <= 0} {
        error "beta shift temperature $temp K is not above 0 K"
    }
    return [expr {$nf * $sourb::model::kq * $temp * $delta * $ratio}]
}

# Return the share of the emitter current that the non-ideal base current carries,
# ISE(T) (exp(VBE/(ne kT/q)) - 1) / IE, with ngspice's law for tlev 0:
# ISE(T) = ISE exp(factlog/ne) / (T/Tnom)^xtb, factlog = (T/Tnom - 1) eg q/kT + xti ln(T/Tnom).
# VBE is the terminal voltage, which the drops across re and rb leave a few uV above the
# junction's.
proc sourb::mismatch::ise_share {card current vbe temp} {
    foreach key {ise ne eg xtb xti tnom_c} {
        if {![dict exists $card $key] || ![sourb::finite [dict get $card $key]]} {
            error "the PNP card has no number $key"
        }
    }
    foreach {name value} [list current $current vbe $vbe temp $temp] {
        if {![sourb::finite $value]} {
            error "ISE share $name '$value' is not a number"
        }
    }
    if {$current <= 0 || $temp <= 0} {
        error "ISE share current $current A and temperature $temp K are not both positive"
    }
    lassign [lmap key {ise ne eg xtb xti tnom_c} {dict get $card $key}] ise ne eg xtb xti tnom_c
    set thermal [expr {$sourb::model::kq * $temp}]
    set scale [expr {$temp / [sourb::model::kelvin $tnom_c]}]
    set factlog [expr {($scale - 1) * $eg / $thermal + $xti * log($scale)}]
    set saturation [expr {$ise * exp($factlog / $ne) / pow($scale, $xtb)}]
    return [expr {$saturation * (exp($vbe / ($ne * $thermal)) - 1) / $current}]
}

# Return the statements of one subcircuit of a model file, continuation lines joined and
# comments dropped
proc sourb::mismatch::statements {file name} {
    set text [sourb::text $file "model file"]
    set statements {}
    set found 0
    set inside 0
    set closed 0
    foreach line [split $text \n] {
        set line [string trim [regsub {(^|\s);.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
            incr found
            set inside 1
            lappend statements $line
            continue
        }
        if {!$inside} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            lset statements end "[lindex $statements end] [string range $line 1 end]"
        } elseif {$first eq ".ends"} {
            set inside 0
            set closed 1
        } else {
            lappend statements $line
        }
    }
    if {$found == 0} {
        error "$file has no subcircuit $name"
    }
    if {$found > 1} {
        error "$file states subcircuit $name more than once"
    }
    if {!$closed} {
        error "subcircuit $name of $file has no .ends"
    }
    return $statements
}

# Return the name and value pairs of one statement, names in lower case, with the quotes or
# braces of a value removed
proc sourb::mismatch::assignments {statement} {
    set pairs {}
    set pattern {(?:^|\s)([A-Za-z_]\w*)\s*=\s*('[^']*'|\{[^\}]*\}|[^\s'\{]+)}
    foreach {- name value} [regexp -all -inline $pattern $statement] {
        lappend pairs [string tolower $name] [string trim [string trim $value "'\{\}"]]
    }
    return $pairs
}

# Return the value that a list of assignments gives a name exactly once
proc sourb::mismatch::once {pairs name where} {
    set values {}
    foreach {key value} $pairs {
        if {$key eq [string tolower $name]} {
            lappend values $value
        }
    }
    if {![llength $values]} {
        error "$where states no $name"
    }
    if {[llength $values] > 1} {
        error "$where states $name more than once"
    }
    return [lindex $values 0]
}

# Return a card expression with its numbers written out, the subcircuit's own numeric
# parameters put in and the mismatch variables at 0. Any other name fails, or stays as it
# is when kept is set (a global parameter that ngspice will resolve).
proc sourb::mismatch::substitute {expression locals zeros what {kept 0}} {
    set text $expression
    set formula ""
    set pattern {^\s*(?:((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(?![\w.])|([A-Za-z_]\w*)|([-+*/()]))(.*)$}
    while {[string trim $text] ne ""} {
        if {![regexp $pattern $text -> number name operator text]} {
            error "$what '$expression' is garbled"
        }
        if {$number ne ""} {
            append formula [format %.17g [scan $number %g]]
        } elseif {$name ne ""} {
            set key [string tolower $name]
            if {$key in $zeros} {
                append formula 0.0
            } elseif {[dict exists $locals $key]} {
                append formula [format %.17g [scan [dict get $locals $key] %g]]
            } elseif {$kept} {
                append formula $name
            } else {
                error "$what '$expression' names $name, which the subcircuit states as no number"
            }
        } else {
            append formula " $operator "
        }
    }
    return $formula
}

# Return the value of a card expression of numbers, the subcircuit's own numeric parameters
# and the mismatch variables at 0
proc sourb::mismatch::evaluate {expression locals zeros what} {
    set formula [substitute $expression $locals $zeros $what]
    if {[catch {expr "double($formula)"} value] || ![sourb::finite [format %.17g $value]]} {
        error "$what '$expression' is garbled"
    }
    return $value
}

# Read a PNP subcircuit's mismatch: for each variable (is and bf) the factor and global
# constant of its expression in the subcircuit and the constant's value in the global file,
# and nf, xti, tref, ise, ne, eg and xtb of the card with the variables at 0. Fail on
# anything missing, garbled or stated twice, and when the card no longer scales its terms
# as the shift formulas assume.
proc sourb::mismatch::card {subcircuit global model variables {factor 1.0}} {
    set statements [statements $subcircuit $model]
    set where "subcircuit $model of $subcircuit"

    # Take the pins, parameters, device and card
    set pins [lmap word [lrange [regexp -all -inline {[^\s=]+(?:\s*=\s*\S+)?} [lindex $statements 0]] 2 end] {
        if {[string match *=* $word]} continue
        string tolower $word
    }]
    set params {}
    set devices {}
    foreach statement $statements {
        set first [string tolower [lindex [regexp -all -inline {\S+} $statement] 0]]
        if {$first eq ".param"} {
            lappend params {*}[assignments [string range $statement 6 end]]
        } elseif {[string match q* $first]} {
            lappend devices $statement
        }
    }
    if {[llength $devices] != 1} {
        error "$where holds [llength $devices] bipolar devices, not one"
    }
    set name [lindex [regexp -all -inline {\S+} [lindex $devices 0]] end]
    set cards [lsearch -all -inline -regexp $statements "(?i)^\\.model\\s+[string map {. \\.} $name]\\s"]
    if {[llength $cards] != 1} {
        error "$where holds [llength $cards] cards named $name, not one"
    }
    set words [regexp -all -inline {\S+} [lindex $cards 0]]
    if {[string tolower [lindex $words 2]] ne "pnp"} {
        error "the card $name of $where is '[lindex $words 2]', not pnp"
    }
    set terms [assignments [join [lrange $words 3 end]]]
    set locals {}
    foreach {key value} $params {
        if {[sourb::finite $value]} {
            dict set locals $key $value
        }
    }

    # Read each variable's factor and global constant
    set result [dict create model $model card $name pins $pins subcircuit $subcircuit global $global \
        mismatch_factor $factor]
    foreach key {is bf} {
        if {![dict exists $variables $key]} {
            error "the PNP variables '$variables' name no $key variable"
        }
        set variable [dict get $variables $key]
        set expression [once $params $variable $where]
        set compact [string map {" " ""} $expression]
        if {![regexp -nocase {^(?:([^*]+)\*)?([A-Za-z_]\w*)\*mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1(?:\.0*)?,1\)/sqrt\(mult\)$} \
                $compact -> scale constant] || ($scale ne "" && ![sourb::finite $scale])} {
            error "$where states $variable = '$expression', not FACTOR*CONSTANT*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)"
        }
        if {$scale eq ""} {
            set scale 1.0
        }
        set value [stated $global $constant]
        dict set result variables $key [dict create name $variable factor $scale parameter $constant value $value]
        dict set result sigma_$key [expr {$scale * $value * $factor}]
    }

    # Check that the card scales its terms by the variables as the shift formulas assume
    set is [dict get $variables is]
    set bf [dict get $variables bf]
    foreach {term scaling} [list is "(1+$is)" xti "(1+$is)" bf "(1+$bf)" ise "(1-$bf)" vaf "(1-$bf)"] {
        set compact [string map {" " ""} [once $terms $term "the card $name of $where"]]
        if {![string match -nocase "*\\*$scaling" $compact]} {
            error "the card $name of $where states $term = '$compact', not scaled by $scaling"
        }
    }

    # Take the card values with the variables at 0, and hold the card to the temperature law
    # of ise that ise_share applies
    foreach term {nf xti tref ise ne eg xtb} key {nf xti tnom_c ise ne eg xtb} {
        dict set result $key [evaluate [once $terms $term "the card $name of $where"] $locals \
            [list [string tolower $is] [string tolower $bf]] "$term of the card $name"]
    }
    foreach {key value} $terms {
        if {$key eq "tlev" && (![sourb::finite $value] || $value != 0)} {
            error "the card $name of $where states tlev = $value, not the default 0 whose temperature law ise_share applies"
        }
    }
    dict set result is_expression [substitute [once $terms is "the card $name of $where"] $locals \
        [list [string tolower $is] [string tolower $bf]] "is of the card $name" 1]
    return $result
}

# Read one run's printout and return its pair differences, the mean of side a, the head
# share of a resistor run and the IB/IE of a PNP run (type q)
proc sourb::mismatch::pairs {folder type samples} {
    set patterns {a_* b_*}
    if {$type eq "r"} {
        lappend patterns head
    }
    if {$type eq "q"} {
        lappend patterns ratio
    }
    set values [sourb::spice::figures $folder $patterns]
    set count [llength [dict keys $values a_*]]
    if {$count != $samples || [llength [dict keys $values b_*]] != $samples} {
        error "[file join $folder output.txt] holds $count pairs, not $samples"
    }
    set differences {}
    set sum 0.0
    for {set pair 1} {$pair <= $samples} {incr pair} {
        foreach side {a b} {
            if {![dict exists $values ${side}_$pair]} {
                error "[file join $folder output.txt] has no ${side}_$pair"
            }
        }
        set a [dict get $values a_$pair]
        set b [dict get $values b_$pair]
        if {$type eq "r"} {
            if {$b <= 0} {
                error "[file join $folder output.txt] has a resistance b_$pair = $b"
            }
            lappend differences [expr {$a / $b - 1}]
        } else {
            lappend differences [expr {$a - $b}]
        }
        set sum [expr {$sum + $a}]
    }
    set result [dict create differences $differences mean [expr {$sum / $samples}]]
    if {$type eq "r"} {
        dict set result head [dict get $values head]
    }
    if {$type eq "q"} {
        dict set result ratio [dict get $values ratio]
    }
    return $result
}

# Check that the sigmas of two sizes scale with the root of the area ratio, and return the
# measured and expected logs with their bound
proc sourb::mismatch::scaling {device reference second samples} {
    variable spread
    lassign $reference sigma_reference area_reference
    lassign $second sigma_second area_second
    set measured [expr {log($sigma_second / $sigma_reference)}]
    set expected [expr {0.5 * log(double($area_reference) / $area_second)}]
    set bound [expr {$spread * sqrt(2.0) * [log_error $samples]}]
    if {abs($measured - $expected) > $bound} {
        error [format "%s: ln(sigma ratio) %.4f is %.4f from the area scaling %.4f, over the bound %.1f x %.4f = %.4f" \
            $device $measured [expr {$measured - $expected}] $expected $spread [expr {$bound / $spread}] $bound]
    }
    return [dict create measured $measured expected $expected bound $bound]
}

# Check a measured pair sigma against the stated one and return the log of their ratio
proc sourb::mismatch::agreement {what measured expected samples} {
    variable spread
    set ratio [expr {log($measured / $expected)}]
    set bound [expr {$spread * [log_error $samples]}]
    if {abs($ratio) > $bound} {
        error [format "%s: measured sigma is %.3f times the stated one, ln %.4f over the bound %.1f x %.4f = %.4f" \
            $what [expr {exp($ratio)}] $ratio $spread [expr {$bound / $spread}] $bound]
    }
    return $ratio
}

# Reduce every run of a kit, write build/KIT/mismatch.tcl and return the report lines
proc sourb::mismatch::reduce {kit base line} {
    variable spread
    set settings [settings $kit]
    set samples [dict get $settings samples]
    set file [sourb::kit::path [dict get $settings file]]
    set runs [runs $kit]
    set report [list [format "mismatch: %d pairs a run, seeds %d to %d, constants stated in %s" \
        $samples [dict get $settings seed] [expr {[dict get $settings seed] + [llength $runs] - 1}] $file]]
    lappend report [format "%-20s %6s %6s %7s %10s %10s %12s %12s %12s %6s" \
        device W/um L/um I/uA mean sigma coefficient stated "stated pair" ratio]
    set failing {}
    set results {}

    # Read every run and compare it with the stated constant
    foreach run $runs {
        dict with run {}
        set what "$device at W = $width um, L = $length um"
        try {
            set read [pairs [file join $base $folder] $type $samples]
        } on error {message} {
            error "$what: $message"
        }
        set sigma [sigma [dict get $read differences]]
        set constant [stated $file $parameter]
        if {$type eq "r"} {
            set share [dict get $read head]
            set head_constant [stated $file $head]
            set expected [resistor_sigma $constant $head_constant $share $width $length]
            set scale 100.0
            set unit "% um"
            set mean [format "%.2f kOhm" [expr {1e-3 * [dict get $read mean]}]]
        } else {
            set expected [pair_sigma $constant $width $length]
            set scale 1e3
            set unit "mV um"
            set mean [format "%.4f V" [dict get $read mean]]
        }
        if {[catch {agreement $what $sigma $expected $samples} message]} {
            lappend failing $message
        }
        lappend report [format "%-20s %6s %6s %7.3g %10s %10s %12s %12s %12s %6.3f" \
            $device $width $length [expr {1e6 * $current}] $mean \
            [format "%.4g%s" [expr {$scale * $sigma}] [expr {$type eq "r" ? "%" : " mV"}]] \
            [format "%.3f %s" [expr {$scale * [pelgrom $sigma $width $length]}] $unit] \
            [format "%.3f %s" [expr {$scale * $constant}] $unit] \
            [format "%.3f %s" [expr {$scale * [pelgrom $expected $width $length]}] $unit] \
            [expr {$sigma / $expected}]]
        if {$type eq "r"} {
            lappend report [format "%-20s heads hold %.3f%% of R, stated head constant %.3f %% um^0.5 (%s)" \
                "" [expr {100 * $share}] [expr {100 * $head_constant}] $head]
        }
        dict set results $device $which [dict merge $run [dict create sigma $sigma expected $expected \
            constant $constant mean [dict get $read mean]]]
        if {$type eq "r"} {
            dict set results $device $which head_share $share
            dict set results $device $which head_constant $head_constant
        }
    }

    # Check the area scaling of each device
    set error [log_error $samples]
    dict for {device sizes} $results {
        set reference [dict get $sizes reference]
        set second [dict get $sizes second]
        set area_reference [expr {[dict get $reference width] * [dict get $reference length]}]
        set area_second [expr {[dict get $second width] * [dict get $second length]}]
        set check [format "scaling %s: ln(sigma at %g um2 / sigma at %g um2)" $device $area_second $area_reference]
        if {[catch {scaling $device [list [dict get $reference sigma] $area_reference] \
                [list [dict get $second sigma] $area_second] $samples} result]} {
            lappend failing $result
            set measured [expr {log([dict get $second sigma] / [dict get $reference sigma])}]
            set verdict fails
        } else {
            set measured [dict get $result measured]
            set verdict passes
        }
        lappend report [format "%s = %.4f, area scaling %.4f, bound %.1f x sqrt(2) / sqrt(2 x (%d - 1)) = %.1f x %.3f = %.3f: %s" \
            $check $measured [expr {0.5 * log(double($area_reference) / $area_second)}] $spread $samples $spread \
            [expr {sqrt(2.0) * $error}] [expr {$spread * sqrt(2.0) * $error}] $verdict]
    }
    lappend report [format "stated check: ln(measured / stated pair sigma) within %.1f / sqrt(2 x (%d - 1)) = %.3f for every run" \
        $spread $samples [expr {$spread * $error}]]
    if {[dict exists $results nfet_01v8]} {
        lappend report "nfet_01v8: the model scales its mismatch term by the size factors of its delvto expression, which the stated pair sigma leaves out"
    }

    # Check the PNP runs against the VBE shifts of their draws
    set pnp [pnp_reduce $kit $base]
    lappend report {*}[dict get $pnp report]
    lappend failing {*}[dict get $pnp failing]
    if {[llength $failing]} {
        error "[join $report \n]\nmismatch fails: [join $failing {; }]"
    }

    # Write the coefficients for the sizing step
    set lines [list "# Generated by `$line` (lib/sourb/mismatch.tcl); do not edit" \
        "# kit: [dict get $kit name]" \
        "# The coefficients are those of a pair: sigma of the pair difference at the reference size times sqrt(W L)." \
        "# The sizing reads avt_sizing_mv_um and ar_sizing_pct_um, the greatest of the two measured coefficients and the stated one."]
    dict for {device sizes} $results {
        set reference [dict get $sizes reference]
        set second [dict get $sizes second]
        set entry [dict create model [dict get $reference model] type [dict get $reference type] \
            sizes [list [list [dict get $reference width] [dict get $reference length]] \
                [list [dict get $second width] [dict get $second length]]] \
            current [dict get $reference current] samples $samples \
            seeds [list [dict get $reference seed] [dict get $second seed]]]
        set pelgrom [pelgrom [dict get $reference sigma] [dict get $reference width] [dict get $reference length]]
        set pelgrom_second [pelgrom [dict get $second sigma] [dict get $second width] [dict get $second length]]
        set pelgrom_stated [pelgrom [dict get $reference expected] [dict get $reference width] [dict get $reference length]]

        # Size with the greatest of the two measured coefficients and the stated one, since a
        # run of 200 pairs may draw a sigma some standard errors low
        set pelgrom_sizing [tcl::mathfunc::max $pelgrom $pelgrom_second $pelgrom_stated]
        if {[dict get $reference type] eq "r"} {
            set scale 100.0
            set unit "% um"
            set keys {sigma_pct ar_pct_um ar_pct_um_second stated_pct_um stated_pair_pct_um ar_sizing_pct_um}
            dict set entry head_share [list [dict get $reference head_share] [dict get $second head_share]]
            dict set entry head_stated_pct_sqrt_um [expr {100 * [dict get $reference head_constant]}]
            dict set entry head_parameter [dict get $reference head]
        } else {
            set scale 1e3
            set unit "mV um"
            set keys {sigma_mv avt_mv_um avt_mv_um_second stated_mv_um stated_pair_mv_um avt_sizing_mv_um}
            dict set entry vgs [list [dict get $reference mean] [dict get $second mean]]
        }
        dict set entry [lindex $keys 0] [list [expr {$scale * [dict get $reference sigma]}] [expr {$scale * [dict get $second sigma]}]]
        foreach key [lrange $keys 1 end] value [list $pelgrom $pelgrom_second [dict get $reference constant] \
                $pelgrom_stated $pelgrom_sizing] {
            dict set entry $key [expr {$scale * $value}]
        }
        dict set entry parameter [dict get $reference parameter]
        dict set entry ratio [expr {[dict get $reference sigma] / [dict get $reference expected]}]
        lappend report [format "sizing coefficient %s: %.3f %s, the greatest of %.3f and %.3f measured and %.3f stated" \
            $device [expr {$scale * $pelgrom_sizing}] $unit [expr {$scale * $pelgrom}] [expr {$scale * $pelgrom_second}] \
            [expr {$scale * $pelgrom_stated}]]
        dict set entry file $file
        lappend lines [list dict set mismatch $device $entry]
    }
    if {[dict size [dict get $pnp entry]]} {
        lappend lines "# pnp: sigma_is and sigma_bf are the relative sigmas of one unit's IS and beta draws,\
            draws says whether each card term draws its own value, and each check row holds the columns\
            of check_columns, sigmas of the pair difference in V"
        lappend lines [list dict set mismatch pnp [dict get $pnp entry]]
    }
    set output [file join $base mismatch.tcl]
    sourb::write $output [join $lines \n]\n
    lappend report "mismatch: $output"
    return $report
}
