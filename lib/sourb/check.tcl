# Tempco check

namespace eval sourb::check {
    variable continuous sky130_fd_pr__res_xhigh_po
    variable binned sky130_fd_pr__res_xhigh_po__base

    # Spec rows that the check judges, each with the bench figure that it bounds
    variable rows {tc tc_ppm accuracy vref_error_pct}

    # Passive corner names of the specification and of the kit's r+c files
    variable passive {typ typical high high low low}

    # Mismatch row, its corner and the figures read from each sample
    variable mismatch_row tc_mismatch
    variable sampled tt
    variable sample_figures {trim_code tc_ppm slope_ppm intercept_v}
}

# Return a netlist with every continuous res_xhigh_po instance swapped for the micro-binned
# subcircuit of the same nodes, w and l, failing on a line that names the resistor in
# another form or on a netlist without one
proc sourb::check::map {text} {
    variable continuous
    variable binned
    set lines [split $text \n]
    set result {}
    set count 0
    set number 0
    foreach line $lines {
        incr number
        if {[string first $continuous [string tolower $line]] < 0 || [string index [string trimleft $line] 0] eq "*"} {
            lappend result $line
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set sizes [dict create]
        foreach word [lrange $words 5 end] {
            if {[regexp -nocase {^([wl])=(\S+)$} $word -> key value] && [sourb::finite $value]} {
                dict set sizes [string tolower $key] $value
            }
        }
        if {[llength $words] != 7 || ![string match -nocase x* [lindex $words 0]] \
                || [string tolower [lindex $words 4]] ne $continuous || [dict size $sizes] != 2} {
            error "netlist line $number names $continuous in a form that cannot be mapped: '[string trim $line]'"
        }

        # Refuse a continuation, whose parameters would be left on the continuous model
        if {[string index [string trimleft [lindex $lines $number]] 0] eq "+"} {
            error "netlist line $number names $continuous and continues on the next line, which cannot be mapped"
        }
        lappend result [join [list {*}[lrange $words 0 3] $binned w=[dict get $sizes w] l=[dict get $sizes l]]]
        incr count
    }
    if {!$count} {
        error "the netlist holds no $continuous instance to map"
    }
    return [join $result \n]
}

# Return the lines that load the micro-binned resistor after the continuous models, with the
# r+c files of the corner's res and cap and the mismatch switch set as asked
proc sourb::check::resistor_models {kit corner {mismatch 0}} {
    variable passive
    if {![dict exists $kit fit resistor_models]} {
        error "kit [dict get $kit name] lists no micro-binned resistor models"
    }
    foreach key {res cap} {
        set value [dict get $corner $key]
        if {![dict exists $passive $value]} {
            error "corner [dict get $corner name] has $key '$value', which is not one of [join [dict keys $passive] {, }]"
        }
        set $key [dict get $passive $value]
    }
    set lines {}
    set swapped 0
    foreach line [sourb::fit::lines $kit resistor_models] {
        # Set the switch to the deck's own, because ngspice keeps the last .param of a name
        # and a 0 here would turn off the mismatch of every device in a sample
        regsub -nocase -all {(\ymc_mm_switch\s*=\s*)[^\s]+} $line "\\1$mismatch" line

        if {[string first res_typical__cap_typical $line] >= 0} {
            set line [string map [list res_typical__cap_typical res_${res}__cap_$cap] $line]
            incr swapped
        }
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?\s*$} $line -> file] && ![file exists $file]} {
            error "model file $file for corner [dict get $corner name] is missing"
        }
        lappend lines $line
    }
    if {!$swapped} {
        error "the micro-binned resistor models of kit [dict get $kit name] name no res_typical__cap_typical file to swap for the corner"
    }
    return $lines
}

# Return the run deck of a bench at one corner: the corner's header with the micro-binned
# resistor lines, and the cells with every resistor mapped. A seed makes it the deck of that
# mismatch sample, with the mismatch models and the seed line that signoff writes.
proc sourb::check::deck {kit corner bench cells {seed {}}} {
    set mismatch [expr {$seed ne ""}]
    set extra [resistor_models $kit $corner $mismatch]
    if {$mismatch} {
        if {![string is digit -strict $seed] || $seed < 1} {
            error "seed '$seed' is not a positive whole number"
        }
        lappend extra ".option seed=$seed"
    }
    set header [sourb::bench::header $kit $corner $extra $mismatch]
    return [sourb::bench::compose $bench $header [list [map [join [lmap cell $cells {string trimright $cell \n}] \n]]]]
}

# Return the upper bound of a spec row, failing when the row bounds another figure
proc sourb::check::limit {kit row figure} {
    set file [file join $sourb::root [dict get $kit limits]]
    foreach entry [sourb::kit::entries $file spec {name figure} 0] {
        if {[dict exists $entry name] && [dict get $entry name] eq $row} {
            if {![dict exists $entry figure] || [dict get $entry figure] ne "tempco.$figure"} {
                error "$file:[dict get $entry line]: the spec row $row does not bound tempco.$figure"
            }
        }
    }
    return [sourb::kit::spec_max $kit $row]
}

# Return the reasons why figures {corner {name value ...} ...} do not cover exactly the
# expected corners
proc sourb::check::expected {figures corners} {
    set failing {}
    if {![llength $corners]} {
        lappend failing "no corner is expected"
    }
    foreach corner $corners {
        if {![dict exists $figures $corner]} {
            lappend failing "corner $corner has no figures"
        }
    }
    foreach corner [dict keys $figures] {
        if {$corner ni $corners} {
            lappend failing "corner $corner is not a corner of the specification"
        }
    }
    return $failing
}

# Judge the figures {corner {name value ...} ...} of the expected corners against the
# limits {row {figure max} ...}, and return the worst corner of each row as {corner value}
# and the reasons for failing
proc sourb::check::verdict {figures corners limits} {
    set failing [expected $figures $corners]
    set worst [dict create]

    # Take the greatest figure of each row over the corners that have one
    dict for {row limit} $limits {
        lassign $limit figure max
        if {![sourb::finite $max]} {
            lappend failing "the limit of $row '$max' is not a number"
            continue
        }
        set most {}
        foreach corner $corners {
            if {![dict exists $figures $corner]} {
                continue
            }
            if {![dict exists $figures $corner $figure]} {
                lappend failing "corner $corner has no $figure"
                continue
            }
            set value [dict get $figures $corner $figure]
            if {![sourb::finite $value]} {
                lappend failing "corner $corner has $figure '$value', which is not a number"
                continue
            }
            if {![llength $most] || $value > [lindex $most 1]} {
                set most [list $corner $value]
            }
        }
        if {![llength $most]} {
            lappend failing "no corner has a $figure for $row"
            continue
        }
        dict set worst $row $most
        if {[lindex $most 1] > $max} {
            lappend failing "$row: worst corner [lindex $most 0] with $figure [lindex $most 1], past the limit of $max"
        }
    }
    return [dict create worst $worst failing $failing]
}

# Format a figure for the table, or show it as printed when it is not a number
proc sourb::check::show {values name format} {
    if {![dict exists $values $name]} {
        return -
    }
    set value [dict get $values $name]
    if {![sourb::finite $value]} {
        return $value
    }
    return [format $format $value]
}

# Return the built cells and the built tempco bench of a kit
proc sourb::check::built {kit} {
    set name [dict get $kit name]
    set build [file join $sourb::build $name]
    set hint "run bin/sourb netlist $name"
    set cells [lmap cell {pnp_array bandgap} {
        sourb::text [file join $build cells $cell.spice] "netlist (${hint})"
    }]
    return [list $cells [sourb::text [file join $build benches tempco.sp] "tempco bench (${hint})"]]
}

# Run the built tempco bench at every corner of the specification with the micro-binned
# resistor, print the table and fail when a corner misses a limit or cannot be read
proc sourb::check::tempco {kit command} {
    variable rows
    set name [dict get $kit name]
    lassign [built $kit] cells bench

    # Read the limits before anything runs
    set limits [dict create]
    dict for {row figure} $rows {
        dict set limits $row [list $figure [limit $kit $row $figure]]
    }

    # Write one run folder per corner
    set corners [sourb::kit::corners $kit]
    set base [sourb::kit::build $name check tempco]
    set folders {}
    foreach corner $corners {
        set folder [dict get $corner name]
        sourb::spice::prepare [file join $base $folder] [deck $kit $corner $bench $cells] [sourb::kit::init $kit]
        lappend folders $folder
    }

    # Run them as one job list and read every folder that printed its figures
    set failing {}
    if {[catch {sourb::spice::batch $base $folders tempco} message]} {
        lappend failing $message
    }
    set figures [dict create]
    foreach folder $folders {
        if {[catch {sourb::spice::figures [file join $base $folder] [sourb::netlist::tempco_figures]} values]} {
            lappend failing "corner $folder: $values"
        } else {
            dict set figures $folder $values
        }
    }
    set verdict [verdict $figures $folders $limits]
    lappend failing {*}[dict get $verdict failing]

    # Tabulate each corner against the limits
    set report [list "command: $command" "runs: [file join build $name check tempco]" \
        [format "limits: tc %s ppm/K, accuracy %s %%" [lindex [dict get $limits tc] 1] [lindex [dict get $limits accuracy] 1]] \
        [format "%-22s %-3s %5s %-4s %4s %10s %8s %8s %11s  %s" corner mos vdd/V res code Vref/V error/% tc/ppm/K intercept/V result]]
    foreach corner $corners {
        set folder [dict get $corner name]
        set values [expr {[dict exists $figures $folder] ? [dict get $figures $folder] : {}}]
        set missed {}
        dict for {row limit} $limits {
            lassign $limit figure max
            if {![dict exists $values $figure] || ![sourb::finite [dict get $values $figure]]} {
                lappend missed "no $row"
            } elseif {[dict get $values $figure] > $max} {
                lappend missed "misses $row"
            }
        }
        lappend report [format "%-22s %-3s %5.2f %-4s %4s %10s %8s %8s %11s  %s" $folder [dict get $corner process] \
            [dict get $corner vdd] [dict get $corner res] [show $values trim_code %.0f] [show $values vref_v %.6f] \
            [show $values vref_error_pct %.4f] [show $values tc_ppm %.2f] [show $values intercept_v %.4f] \
            [expr {[llength $missed] ? [join $missed {, }] : "meets"}]]
    }
    dict for {row most} [dict get $verdict worst] {
        lassign [dict get $limits $row] figure max
        lappend report [format "%s: worst corner %s, %s %s (limit %s)" $row [lindex $most 0] $figure [lindex $most 1] $max]
    }
    set report [join $report \n]
    if {[llength $failing]} {
        error "$report\ncheck fails: [join $failing {; }]"
    }
    return "$report\ncheck: tempco meets tc and accuracy at [llength $corners] corners"
}

# Return the number of mismatch samples of a spec row, failing when it names none
proc sourb::check::sample_count {kit row} {
    set file [file join $sourb::root [dict get $kit limits]]
    set found {}
    foreach entry [sourb::kit::entries $file spec {name samples} 0] {
        if {[dict exists $entry name] && [dict get $entry name] eq $row} {
            lappend found $entry
        }
    }
    if {[llength $found] != 1} {
        error "$file holds [llength $found] spec rows named $row, not one"
    }
    set entry [lindex $found 0]
    if {![dict exists $entry samples] || ![string is digit -strict [dict get $entry samples]] \
            || [dict get $entry samples] < 2} {
        error "$file:[dict get $entry line]: the spec row $row has no count of two or more samples"
    }
    return [dict get $entry samples]
}

# Reduce the figures {sample {name value ...} ...} of the expected samples: the mean and
# sample sigma of slope_ppm and intercept_v, the worst tc_ppm with its sample (the first of
# equal ones) and the count of samples within the limit. Fails on a missing sample, figure or
# number.
proc sourb::check::reduce {figures samples limit} {
    variable sample_figures
    if {[llength $samples] < 2} {
        error "a sigma needs two samples or more, not [llength $samples]"
    }
    if {![sourb::finite $limit]} {
        error "the limit '$limit' is not a number"
    }
    foreach sample [dict keys $figures] {
        if {$sample ni $samples} {
            error "sample $sample is not one of the expected samples"
        }
    }

    # Check every figure before any arithmetic
    foreach sample $samples {
        if {![dict exists $figures $sample]} {
            error "sample $sample has no figures"
        }
        foreach name $sample_figures {
            if {![dict exists $figures $sample $name]} {
                error "sample $sample has no $name"
            }
            set value [dict get $figures $sample $name]
            if {![sourb::finite $value]} {
                error "sample $sample has $name '$value', which is not a number"
            }
        }
        if {![string is integer -strict [dict get $figures $sample trim_code]]} {
            error "sample $sample has trim_code '[dict get $figures $sample trim_code]', which is not a code"
        }
    }

    # Take the mean and the sigma over n - 1
    set count [llength $samples]
    set result [dict create count $count limit $limit]
    foreach name {slope_ppm intercept_v} {
        set values [lmap sample $samples {dict get $figures $sample $name}]
        dict set result $name [dict create mean [expr {[tcl::mathop::+ {*}$values] / double($count)}] \
            sigma [sourb::mismatch::sigma $values]]
    }

    # Find the worst tc and count the samples within the limit
    set worst {}
    set meeting 0
    foreach sample $samples {
        set tc [dict get $figures $sample tc_ppm]
        if {![llength $worst] || $tc > [lindex $worst 1]} {
            set worst [list $sample $tc]
        }
        if {$tc <= $limit} {
            incr meeting
        }
    }
    dict set result worst [dict create sample [lindex $worst 0] tc_ppm [lindex $worst 1]]
    dict set result meeting $meeting
    return $result
}

# Write the sample figures and their reduction as a generated file of `dict set samples` lines
proc sourb::check::save {file command corner figures reduction} {
    set lines [list "# Generated by `$command` (lib/sourb/check.tcl); do not edit" \
        "# Each sample runs with .option seed equal to its number and the micro-binned res_xhigh_po"]
    lappend lines [list dict set samples corner $corner]
    dict for {key value} $reduction {
        lappend lines [list dict set samples $key $value]
    }
    dict for {sample values} $figures {
        lappend lines [list dict set samples sample $sample [dict merge [dict create seed $sample] $values]]
    }
    sourb::write $file [join $lines \n]\n
    return $file
}

# Run the built tempco bench on every mismatch sample of the specification with the
# micro-binned resistor, print the table and its reduction, write them to
# build/KIT/check/samples.tcl and fail when a sample cannot be read or misses the limit
proc sourb::check::samples {kit command} {
    variable mismatch_row
    variable sampled
    variable sample_figures
    set name [dict get $kit name]
    lassign [built $kit] cells bench

    # Read the row's limit and count before anything runs
    set limit [limit $kit $mismatch_row tc_ppm]
    set count [sample_count $kit $mismatch_row]
    set corner [sourb::kit::named $kit $sampled]
    set samples {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        lappend samples $sample
    }

    # Write one run folder per sample, its seed the sample's number as in signoff
    set base [sourb::kit::build $name check samples]
    set folders {}
    foreach sample $samples {
        set folder ${sampled}_sample_$sample
        sourb::spice::prepare [file join $base $folder] [deck $kit $corner $bench $cells $sample] [sourb::kit::init $kit]
        lappend folders $folder
    }

    # Run them as one job list and read every folder
    set failing {}
    if {[catch {sourb::spice::batch $base $folders samples} message]} {
        lappend failing $message
    }
    set figures [dict create]
    foreach sample $samples folder $folders {
        if {[catch {sourb::spice::figures [file join $base $folder] $sample_figures} values]} {
            lappend failing "sample $sample: $values"
        } else {
            dict set figures $sample $values
        }
    }

    # Tabulate each sample
    set report [list "command: $command" "runs: [file join build $name check samples]" \
        [format "corner %s, samples 1 to %d with .option seed equal to the sample, limit %s %s ppm/K" \
            $sampled $count $mismatch_row $limit] \
        [format "%6s %4s %9s %12s %11s  %s" sample code tc/ppm/K slope/ppm/K intercept/V result]]
    foreach sample $samples {
        set values [expr {[dict exists $figures $sample] ? [dict get $figures $sample] : {}}]
        if {![dict exists $values tc_ppm] || ![sourb::finite [dict get $values tc_ppm]]} {
            set result "no tc"
        } elseif {[dict get $values tc_ppm] > $limit} {
            set result misses
        } else {
            set result meets
        }
        lappend report [format "%6d %4s %9s %12s %11s  %s" $sample [show $values trim_code %.0f] \
            [show $values tc_ppm %.2f] [show $values slope_ppm %.2f] [show $values intercept_v %.5f] $result]
    }

    # Reduce and save only a complete set
    if {![llength $failing] && [catch {reduce $figures $samples $limit} reduction]} {
        lappend failing $reduction
    }
    if {[llength $failing]} {
        error "[join $report \n]\ncheck fails: [join $failing {; }]"
    }
    set file [save [file join $sourb::build $name check samples.tcl] $command $sampled $figures $reduction]
    foreach key {slope_ppm intercept_v} unit {ppm/K V} digits {%.3f %.6f} {
        lappend report [format "%s: mean $digits %s, sample sigma $digits %s" $key \
            [dict get $reduction $key mean] $unit [dict get $reduction $key sigma] $unit]
    }
    lappend report [format "tc_ppm: worst sample %d, %.2f ppm/K" [dict get $reduction worst sample] \
        [dict get $reduction worst tc_ppm]] \
        [format "%s: %d of %d samples meet %s ppm/K" $mismatch_row [dict get $reduction meeting] $count $limit] \
        "figures: [file join build $name check samples.tcl]"
    set report [join $report \n]
    if {[dict get $reduction meeting] < $count} {
        error "$report\ncheck fails: [expr {$count - [dict get $reduction meeting]}] of $count samples miss $mismatch_row"
    }
    return "$report\ncheck: $mismatch_row meets at $count samples"
}
