# Mismatch samples against the TC budget

namespace eval sourb::samples {
    variable item tc_mismatch/schematic
    variable bench tempco
    variable row budget-samples
    variable keys {slope_mean slope_sigma intercept_mean intercept_sigma fixed limit factor}

    # Figures of the bench that the budget predicts, each with its printed name, unit and format
    variable figures {slope {slope_ppm ppm/K %.4f} intercept {intercept_v V %.6f}}

    # Bounds of the ratio of the sampled sigma to the budget's
    variable bounds {0.75 1.25}
}

# Return a path below the project as a relative one
proc sourb::samples::relative {path} {
    set path [file normalize $path]
    set prefix [file normalize $sourb::root]/
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

# Return the value at a key path of a parsed JSON, or fail with the reason
proc sourb::samples::lookup {value path what} {
    if {[catch {dict exists $value {*}$path} present] || !$present} {
        error "$what has no [join $path .]"
    }
    return [dict get $value {*}$path]
}

# Read a signoff report and return the count of tt samples that its tc_mismatch/schematic
# item names, with the item's text
proc sourb::samples::report {file} {
    variable item
    package require json
    if {![file exists $file]} {
        error "signoff report [relative $file] is missing"
    }
    set text [sourb::text $file "signoff report"]
    set file [relative $file]
    if {[catch {json::json2dict $text} report]} {
        error "signoff report $file does not parse: $report"
    }
    if {[catch {dict exists $report checks spec} present] || !$present} {
        error "signoff report $file has no spec check"
    }
    set items [lookup $report {checks spec items} "signoff report $file"]

    # Find the one item of the row on the schematic
    set found {}
    foreach entry $items {
        if {![catch {dict get $entry name} name] && $name eq $item} {
            lappend found $entry
        }
    }
    if {[llength $found] != 1} {
        error "signoff report $file has [expr {[llength $found] ? "[llength $found] items" : "no item"}] $item"
    }
    set found [lindex $found 0]

    # Take the count from the text, for example "at tt sample 9; 40 values from ..."
    set text [expr {[dict exists $found text] ? [dict get $found text] : ""}]
    if {![regexp {\yat tt sample \d+; (\d+) values\y} $text -> count]} {
        error "the $item item of signoff report $file names no tt samples: '$text'"
    }
    if {$count < 2} {
        error "the $item item of signoff report $file names $count tt samples, too few for a sigma"
    }
    return [list $count $text]
}

# Return {slope {values} intercept {values}} from the logs of the tt samples 1 to count of a
# signoff run
proc sourb::samples::values {run count} {
    variable bench
    variable figures
    set names [lmap {figure format} $figures {lindex $format 0}]
    set values [dict create]
    for {set index 1} {$index <= $count} {incr index} {
        set folder [file join $run spec $bench tt_sample_$index]
        if {![file isdirectory $folder]} {
            error "sample folder [relative $folder] is missing"
        }
        set log [file join $folder run.log]
        if {![file exists $log]} {
            error "sample log [relative $log] is missing"
        }
        set printed [sourb::spice::parse [sourb::text $log "sample log"] $names [relative $log]]
        dict for {figure format} $figures {
            dict lappend values $figure [dict get $printed [lindex $format 0]]
        }
    }
    return $values
}

# Return the mean and the sample sigma of a list of two or more values
proc sourb::samples::statistics {values} {
    set sigma [sourb::mismatch::sigma $values]
    return [list [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}] $sigma]
}

# Read the budget's figures for the mismatch samples from a sizing file
proc sourb::samples::budget {file {hint ""}} {
    variable keys
    if {![file exists $file]} {
        error "sizing file [relative $file] is missing$hint"
    }
    set size [sourb::size::load $file size "sizing file"]
    set file [relative $file]
    if {[catch {dict exists $size samples flat} present] || !$present} {
        error "sizing file $file has no entry samples flat, which holds the budget's figures for the mismatch samples$hint"
    }
    set entry [dict get $size samples flat]
    if {[catch {dict size $entry}]} {
        error "sizing file $file has an entry samples flat that is not a dictionary: '$entry'"
    }
    set budget [dict create]
    foreach key $keys {
        if {![dict exists $entry $key]} {
            error "sizing file $file has no $key in its entry samples flat"
        }
        set value [dict get $entry $key]
        if {![sourb::finite $value]} {
            error "sizing file $file has samples flat $key '$value', which is not a finite number"
        }
        dict set budget $key $value
    }

    # Refuse figures that no closing budget can have
    foreach key {slope_sigma intercept_sigma factor} {
        if {[dict get $budget $key] <= 0} {
            error "sizing file $file has samples flat $key [dict get $budget $key], which is not above 0"
        }
    }
    if {[dict get $budget fixed] >= [dict get $budget limit]} {
        error "sizing file $file has a fixed part of [dict get $budget fixed] ppm/K, not below its limit of [dict get $budget limit] ppm/K"
    }
    return $budget
}

# Return the reasons why the sampled {figure {mean sigma} ...} miss the budget, figure by figure
proc sourb::samples::compare {budget sampled} {
    variable figures
    variable bounds
    lassign $bounds low high
    set reasons [dict create]
    dict for {figure format} $figures {
        lassign $format name unit
        lassign [dict get $sampled $figure] mean sigma
        set expected [dict get $budget ${figure}_mean]
        set spread [dict get $budget ${figure}_sigma]
        set list {}
        set ratio [expr {$sigma / $spread}]
        if {$ratio < $low || $ratio > $high} {
            lappend list [format "%s sigma %.6g %s is %.4f of the budget's %.6g %s, outside %s to %s" \
                $name $sigma $unit $ratio $spread $unit $low $high]
        }
        set offset [expr {($mean - $expected) / $spread}]
        if {abs($offset) > 1.0} {
            lappend list [format "%s mean %.6g %s lies %+.4f budget sigma from the budget's %.6g %s" \
                $name $mean $unit $offset $expected $unit]
        }
        dict set reasons $figure $list
    }
    return $reasons
}

# Return the reason of the pending row miss:budget-samples, or "" when the list has no such row
proc sourb::samples::listed {file} {
    variable row
    if {![file exists $file]} {
        return ""
    }
    foreach line [split [sourb::text $file "pending list"] \n] {
        if {[regexp {^miss:(\S+)\s+(.*?)\s*$} $line -> name reason] && $name eq $row} {
            if {![regexp {[0-9]} $reason]} {
                error "the row miss:$row of [relative $file] gives no figures: '$reason'"
            }
            return $reason
        }
    }
    return ""
}

# Compare the tt samples of a signoff run with the budget of a sizing file, print both and
# fail on a miss that the pending list does not name, or on a named row that passes
proc sourb::samples::judge {run size pending command {hint ""}} {
    variable figures
    variable row
    variable bounds
    set failing {}

    # Read the run, its samples and the budget, each failure on its own
    set sampled {}
    if {[catch {
        lassign [report [file join $run report.json]] count text
        set values [values $run $count]
        dict for {figure format} $figures {
            dict set sampled $figure [statistics [dict get $values $figure]]
        }
    } message]} {
        lappend failing $message
        set sampled {}
    }
    if {[catch {budget $size $hint} budget]} {
        lappend failing $budget
        set budget {}
    }
    set lines [list "command: $command" "run: [relative $run]" "budget: [relative $size], entry samples flat"]
    if {![llength $sampled] || ![llength $budget]} {
        error "[join $lines \n]\nsamples cannot be compared: [join $failing {; }]"
    }
    lappend lines "signoff: $text"

    # Tabulate the two figures side by side
    set reasons [compare $budget $sampled]
    lappend lines [format "%-12s %-6s %14s %14s %14s %14s %7s  %s" figure unit "budget mean" "budget sigma" \
        "samples mean" "samples sigma" ratio result]
    dict for {figure format} $figures {
        lassign $format name unit style
        lassign [dict get $sampled $figure] mean sigma
        set spread [dict get $budget ${figure}_sigma]
        set result [expr {[llength [dict get $reasons $figure]] ? "misses" : "agrees"}]
        lappend lines [format "%-12s %-6s %14s %14s %14s %14s %7.4f  %s" $name $unit \
            [format $style [dict get $budget ${figure}_mean]] [format $style $spread] \
            [format $style $mean] [format $style $sigma] [expr {$sigma / $spread}] $result]
    }

    # Put the budget's closure and the odds of a clean run at both sigmas
    dict with budget {
        set sigma [lindex [dict get $sampled slope] 1]
        lappend lines [format "TC at %g sigma: %.2f + %g x %.2f = %.2f ppm/K at the budget's sigma, %.2f ppm/K at the samples' sigma, limit %g ppm/K" \
            $factor $fixed $factor $slope_sigma [expr {$fixed + $factor * $slope_sigma}] [expr {$fixed + $factor * $sigma}] $limit]
        lappend lines [format "odds that %d of %d samples pass %g ppm/K: %.6g at the budget's sigma, %.6g at the samples' sigma" \
            $count $count $limit [sourb::budget::odds $fixed $slope_sigma $limit $count] [sourb::budget::odds $fixed $sigma $limit $count]]
    }

    # Decide, with the pending row
    set misses [concat {*}[dict values $reasons]]
    set report [join $lines \n]
    if {[catch {listed $pending} reason]} {
        error "$report\nsamples fail: $reason"
    }
    set where "miss:$row in [relative $pending]"
    if {[llength $misses] && $reason ne ""} {
        return "$report\nsamples: the miss is listed as $where ($reason): [join $misses {; }]"
    }
    if {[llength $misses]} {
        error "$report\nsamples fail: [join $misses {; }]"
    }
    if {$reason ne ""} {
        error "$report\nsamples: the $count samples agree with the budget but $where lists a miss, so the row must be removed"
    }
    return "$report\nsamples: the $count samples agree with the budget, each sigma within [lindex $bounds 0] to [lindex $bounds 1] times the budget's and each mean within one budget sigma"
}

# Compare the signoff run of a kit with its sizing
proc sourb::samples::run {kit command} {
    set name [dict get $kit name]
    set run [file join $sourb::build signoff bandgap_$name]
    set size [file join $sourb::build $name size.tcl]
    return [judge $run $size [file join $sourb::root signoff pending] $command ": run bin/sourb size $name"]
}
