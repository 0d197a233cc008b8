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

# Return the run folders and decks of a kit's Monte Carlo
proc sourb::mismatch::jobs {kit} {
    return [lmap run [runs $kit] {list [dict get $run folder] [deck $kit $run]}]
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

# Read one run's printout and return its pair differences, the mean of side a and the
# head share of a resistor run
proc sourb::mismatch::pairs {folder type samples} {
    set patterns {a_* b_*}
    if {$type eq "r"} {
        lappend patterns head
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
    set output [file join $base mismatch.tcl]
    sourb::write $output [join $lines \n]\n
    lappend report "mismatch: $output"
    return $report
}
