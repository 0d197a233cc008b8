# gm/ID tables

namespace eval sourb::gmid {
    # Table columns, in order
    variable columns {vds vgs id_w gm_id gds_id vdsat}

    # Boltzmann constant over the electron charge, V/K
    variable kq 8.617333262e-5

    # Least ID/W read as weak inversion, A/um; below it the models give currents far
    # under any junction leakage and a gm/ID above 1/UT
    variable floor 1e-12
}

# Return the settings of the kit's gm/ID step, or fail naming the kit
proc sourb::gmid::settings {kit} {
    if {![dict exists $kit gmid]} {
        error "kit [dict get $kit name] has no gmid section"
    }
    set settings [dict get $kit gmid]
    foreach key {width unit lengths vgs vds step listed devices} {
        if {![dict exists $settings $key]} {
            error "the gmid section of kit [dict get $kit name] has no $key"
        }
    }
    return $settings
}

# Return the VGS grid of a sweep as a list of magnitudes
proc sourb::gmid::grid {settings} {
    lassign [dict get $settings vgs] first last step
    set count [expr {round(($last - $first) / $step) + 1}]
    set grid {}
    for {set index 0} {$index < $count} {incr index} {
        lappend grid [expr {$first + $index * $step}]
    }
    return $grid
}

# Return the number of series units of a length, each no longer than the kit's longest bin
proc sourb::gmid::stack {settings length} {
    set unit [dict get $settings unit]
    if {$length <= $unit} {
        return 1
    }
    set count [expr {round($length / $unit)}]
    if {abs($count * $unit - $length) > 1e-9} {
        error "L = $length um is longer than the $unit um unit and not a whole number of units"
    }
    return $count
}

# Return the file name of a table: device, L and corner
proc sourb::gmid::name {device length corner} {
    return [format "%s_l%g_%s" $device $length $corner]
}

# Return the VDS values swept for one table: each |VDS| and a step each side of it for gds
proc sourb::gmid::drains {settings} {
    set step [dict get $settings step]
    set drains {}
    foreach vds [dict get $settings vds] {
        lappend drains [expr {$vds - $step}] $vds [expr {$vds + $step}]
    }
    return $drains
}

# Return the deck of one device, L and corner: VGS swept at each VDS and a step either
# side of it, with the source current, the top unit's source voltage and vdsat and both
# side currents written out in one file per VDS
proc sourb::gmid::deck {kit device length corner} {
    set settings [settings $kit]
    set entry [dict get $settings devices $device]
    set model [dict get $entry model]
    set sign [expr {[dict get $entry type] eq "p" ? -1 : 1}]
    set width [dict get $settings width]
    set count [stack $settings $length]
    set unit [expr {$length / double($count)}]
    lassign [dict get $settings vgs] first last step

    set lines [list "* SOURB gm/ID sweep, $device, W = $width um, L = $length um ($count x $unit um), corner [dict get $corner name]"]
    lappend lines {*}[sourb::kit::models $kit $corner]
    lappend lines ".temp [dict get $corner temp]"
    lappend lines "vg g 0 0" "vd d 0 0" "vs s 0 0"

    # Stack the units from the drain down, top unit x0
    for {set index 0} {$index < $count} {incr index} {
        set upper [expr {$index == 0 ? "d" : "n$index"}]
        set lower [expr {$index == $count - 1 ? "s" : "n[expr {$index + 1}]"}]
        lappend lines [format "x%d %s g %s 0 %s w=%g l=%g" $index $upper $lower $model $width $unit]
    }
    set top_source [expr {$count == 1 ? "s" : "n1"}]
    set vdsat "@m.x0.m$model\[vdsat\]"

    # Every dc run opens plot dcN, numbered from 1 in the order of the deck, so each file
    # names the three plots of its VDS
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=10"
    lappend lines "save i(vs) v($top_source) $vdsat"
    set plot 0
    set index 0
    foreach {below vds above} [drains $settings] {
        foreach value [list $below $vds $above] {
            lappend lines [format "alter vd dc = %.6g" [expr {$sign * $value}]]
            lappend lines [format "dc vg %.6g %.6g %.6g" [expr {$sign * $first + 0.0}] [expr {$sign * $last}] [expr {$sign * $step}]]
        }
        set centre dc[expr {$plot + 2}]
        lappend lines "wrdata sweep$index.dat $centre.i(vs) $centre.v($top_source) $centre.$vdsat dc[expr {$plot + 1}].i(vs) dc[expr {$plot + 3}].i(vs)"
        incr plot 3
        incr index
    }
    lappend lines "echo sweeps = $index" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Return the device, L and corner of every table of the kit
proc sourb::gmid::plan {kit} {
    set settings [settings $kit]
    set plan {}
    foreach corner [sourb::kit::corners $kit] {
        foreach device [dict keys [dict get $settings devices]] {
            foreach length [dict get $settings lengths] {
                lappend plan [list $device $length $corner]
            }
        }
    }
    return $plan
}

# Return the run folder and deck of every sweep
proc sourb::gmid::jobs {kit} {
    set jobs {}
    foreach item [plan $kit] {
        lassign $item device length corner
        lappend jobs [list [file join gmid run [name $device $length [dict get $corner name]]] \
            [deck $kit $device $length $corner]]
    }
    return $jobs
}

# Check that each of a list of lines, the first of them at a line number, holds a count of
# finite numbers, and return the fields of each line, or their magnitudes when asked. The
# lines are read together first: when they hold only digits, signs, points and exponents,
# expr reads every field as a decimal number or fails. Only lines that fail are read
# again field by field to name the first bad one, because a pattern per field is slow.
proc sourb::gmid::numbers {file first lines count {magnitudes 0}} {
    set rows {}
    if {![regexp {[^-+.0-9eE \t]} [join $lines " "]] && ![catch {
        foreach line $lines {
            if {[llength $line] != $count} {
                error "short line"
            }
            set row [lmap field $line {expr {abs($field)}}]
            if {[::tcl::mathfunc::max {*}$row] >= 1e300} {
                error "out of range"
            }
            if {$magnitudes} {
                lappend rows $row
            } else {
                lappend rows [lrange $line 0 end]
            }
        }
    }]} {
        return $rows
    }

    set number $first
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        foreach field $fields {
            if {![sourb::finite $field]} {
                error "$file:$number: '$field' is not a finite number"
            }
        }
        if {[llength $fields] != $count} {
            error "$file:$number: '$line' does not hold $count numbers"
        }
        incr number
    }
    error "$file: lines $first to [expr {$first + [llength $lines] - 1}] do not read as numbers"
}

# Read one wrdata file of a VDS: VGS, source current, top source voltage and vdsat, and the
# source currents a step below and above that VDS
proc sourb::gmid::read_sweep {file count} {
    set text [sourb::text $file "sweep file"]
    set lines [split [string trim $text] \n]
    if {![regexp {^\s*v-sweep\s} [lindex $lines 0]]} {
        error "$file does not begin with the wrdata header"
    }
    if {[llength [regexp -all -inline {\S+} [lindex $lines 0]]] != 6} {
        error "$file: the wrdata header '[string trim [lindex $lines 0]]' does not name six columns"
    }
    set rows [numbers $file 2 [lrange $lines 1 end] 6 1]
    if {[llength $rows] != $count} {
        error "$file holds [llength $rows] points, not the $count of the VGS grid"
    }
    return $rows
}

# Turn the sweeps of one run folder into table rows
proc sourb::gmid::rows {settings folder width} {
    set grid [grid $settings]
    set count [llength $grid]
    set twice [expr {2.0 * [dict get $settings step]}]
    set table {}
    set index 0
    foreach vds [dict get $settings vds] {
        set file [file join $folder sweep$index.dat]
        set sweep [read_sweep $file $count]
        incr index

        # Take gm by central differences, one-sided at the ends of the grid
        set gates [lmap row $sweep {lindex $row 0}]
        set currents [lmap row $sweep {lindex $row 1}]
        set gates_before [linsert [lrange $gates 0 end-1] 0 [lindex $gates 0]]
        set gates_after [concat [lrange $gates 1 end] [lindex $gates end]]
        set currents_before [linsert [lrange $currents 0 end-1] 0 [lindex $currents 0]]
        set currents_after [concat [lrange $currents 1 end] [lindex $currents end]]
        foreach row $sweep value $grid gate_before $gates_before gate_after $gates_after \
                current_before $currents_before current_after $currents_after {
            lassign $row vgs current source vdsat below above
            if {abs($vgs - $value) > 1e-6} {
                error "$file has VGS $vgs V where $value V belongs"
            }
            if {$current <= 0} {
                error "$folder: no drain current at VGS = $vgs V, VDS = $vds V"
            }

            # The stack saturates where its top unit does, so add the top unit's source voltage
            lappend table [list $vds $vgs [expr {$current / $width}] \
                [expr {($current_after - $current_before) / ($gate_after - $gate_before) / $current}] \
                [expr {($above - $below) / $twice / $current}] [expr {$source + $vdsat}]]
        }
    }
    return $table
}

# Write one table with its header
proc sourb::gmid::write {file header table} {
    variable columns
    set lines [list "# Generated by `[dict get $header command]` (lib/sourb/gmid.tcl); do not edit"]
    dict for {key value} [dict remove $header command] {
        lappend lines "# $key: $value"
    }
    lappend lines [join $columns " "]
    set text [join $lines \n]\n
    append text [format [string repeat "%.3f %.4f %.6e %.6e %.6e %.6e\n" [llength $table]] {*}[concat {*}$table]]
    sourb::write $file $text
}

# Read a table, checking its header, its columns and the VGS grid of every VDS
proc sourb::gmid::read {file} {
    variable columns
    set text [sourb::text $file "gm/ID table"]
    set lines [split [string trimright $text] \n]
    set header [dict create]
    set number 0
    set named 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            if {[regexp {^#\s*([a-z_]+):\s*(.*)$} $line -> key value]} {
                dict set header $key $value
            }
            continue
        }
        if {$line ne [join $columns " "]} {
            error "$file:$number: the column line '$line' is not '[join $columns " "]'"
        }
        set named 1
        break
    }

    # Every line after the column line is a row
    set rows [numbers $file [expr {$number + 1}] [lrange $lines $number end] [llength $columns]]
    foreach key {device model width length stack corner temp vgs vds} {
        if {![dict exists $header $key]} {
            error "$file has no '$key' line in its header"
        }
    }
    if {!$named} {
        error "$file has no column line"
    }

    # Check the grid of every VDS
    set grid [grid [dict create vgs [dict get $header vgs]]]
    set sweeps [dict create]
    foreach vds [dict get $header vds] {
        if {![sourb::finite $vds] || $vds <= 0} {
            error "$file names VDS '$vds' in its header, which is not a positive number"
        }
        if {[lsearch -exact -real [dict keys $sweeps] $vds] >= 0} {
            error "$file names VDS = $vds V twice in its header"
        }
        dict set sweeps $vds {}
    }
    if {![dict size $sweeps]} {
        error "$file names no VDS in its header"
    }
    set keys [dict create]
    foreach row $rows {
        set vds [lindex $row 0]
        if {![dict exists $keys $vds]} {
            set key [lsearch -inline -exact -real [dict keys $sweeps] $vds]
            if {$key eq ""} {
                error "$file has a row at VDS = $vds V, which its header does not name"
            }
            dict set keys $vds $key
        }
        dict lappend sweeps [dict get $keys $vds] $row
    }
    dict for {vds sweep} $sweeps {
        if {[llength $sweep] != [llength $grid]} {
            error "$file holds [llength $sweep] points at VDS = $vds V, not the [llength $grid] of its VGS grid"
        }
        foreach row $sweep wanted $grid {
            if {abs([lindex $row 1] - $wanted) > 1e-6} {
                error "$file has VGS [lindex $row 1] V at VDS = $vds V where $wanted V belongs"
            }
            if {[lindex $row 2] <= 0} {
                error "$file has no positive ID/W at VGS [lindex $row 1] V, VDS = $vds V"
            }
        }
    }
    return [dict create header $header sweeps $sweeps file $file]
}

# Return the rows of a table at one VDS
proc sourb::gmid::sweep {table vds} {
    foreach key [dict keys [dict get $table sweeps]] {
        if {abs($key - $vds) < 1e-9} {
            return [dict get $table sweeps $key]
        }
    }
    error "[dict get $table file] has no sweep at VDS = $vds V"
}

# Return the index of the row with the largest gm/ID above the current floor
proc sourb::gmid::peak {rows} {
    variable floor
    set peak -1
    for {set index 0} {$index < [llength $rows]} {incr index} {
        if {[lindex $rows $index 2] < $floor} {
            continue
        }
        if {$peak < 0 || [lindex $rows $index 3] > [lindex $rows $peak 3]} {
            set peak $index
        }
    }
    if {$peak < 0} {
        error "no row reaches ID/W of $floor A/um"
    }
    return $peak
}

# Return ID/W and VGS where gm/ID falls to a value above the weak-inversion peak
proc sourb::gmid::at {table vds target} {
    set rows [sweep $table $vds]
    set peak [peak $rows]
    if {[lindex $rows $peak 3] < $target} {
        error "[dict get $table file] never reaches gm/ID = $target /V at VDS = $vds V"
    }
    for {set index $peak} {$index < [llength $rows] - 1} {incr index} {
        set this [lindex $rows $index 3]
        set next [lindex $rows $index+1 3]
        if {$this >= $target && $next < $target} {
            set share [expr {($this - $target) / ($this - $next)}]
            set id_w [expr {exp(log([lindex $rows $index 2]) + $share * log([lindex $rows $index+1 2] / [lindex $rows $index 2]))}]
            set vgs [expr {[lindex $rows $index 1] + $share * ([lindex $rows $index+1 1] - [lindex $rows $index 1])}]
            return [dict create id_w $id_w vgs $vgs]
        }
    }
    error "[dict get $table file] does not fall to gm/ID = $target /V within its VGS grid at VDS = $vds V"
}

# Compare a table's gm/ID with two figures of its own sweep: the slope of ln ID between
# two rows, and 1/(n UT) in deep weak inversion with n from the subthreshold slope.
# Return both pairs of figures and the list of disagreements.
proc sourb::gmid::second {table vds} {
    variable kq
    set rows [sweep $table $vds]
    set header [dict get $table header]
    set file [dict get $table file]
    set thermal [expr {$kq * ([dict get $header temp] + 273.15)}]
    set problems {}

    # Compare at the row nearest gm/ID = 10 on the strong side
    set point [dict get [at $table $vds 10] vgs]
    set index [lsearch -real -sorted -bisect [lmap row $rows {lindex $row 1}] $point]
    lassign [lindex $rows $index] - vgs_a id_a gm_a
    lassign [lindex $rows $index+1] - vgs_b id_b gm_b
    set slope [expr {log($id_b / $id_a) / ($vgs_b - $vgs_a)}]
    set mean [expr {($gm_a + $gm_b) / 2}]
    if {abs($mean / $slope - 1) > 0.02} {
        lappend problems [format "%s: gm/ID %.3f /V at VGS %.3f V against %.3f /V from the slope of ln ID" $file $mean $vgs_a $slope]
    }

    # Read n from the decade of current centred on the gm/ID peak, in weak inversion
    set peak [peak $rows]
    set low [expr {[lindex $rows $peak 2] / sqrt(10.0)}]
    set start -1
    set stop -1
    for {set position 0} {$position < [llength $rows]} {incr position} {
        set current [lindex $rows $position 2]
        if {$start < 0 && $current >= $low} {set start $position}
        if {$start >= 0 && $current >= 10 * [lindex $rows $start 2]} {
            set stop $position
            break
        }
    }
    if {$stop < 0} {
        lappend problems "$file: no decade of current about the gm/ID peak at VDS = $vds V"
        return [dict create problems $problems]
    }
    set swing [expr {([lindex $rows $stop 1] - [lindex $rows $start 1]) / log10([lindex $rows $stop 2] / [lindex $rows $start 2])}]
    set n [expr {$swing / ($thermal * log(10))}]
    set weak [expr {1 / ($n * $thermal)}]

    # Average the table's gm/ID over the same decade, trapezoids on the VGS grid
    set sum 0.0
    for {set position $start} {$position < $stop} {incr position} {
        set sum [expr {$sum + ([lindex $rows $position 3] + [lindex $rows $position+1 3]) / 2.0 \
            * ([lindex $rows $position+1 1] - [lindex $rows $position 1])}]
    }
    set table_weak [expr {$sum / ([lindex $rows $stop 1] - [lindex $rows $start 1])}]
    if {$n < 1.0 || $n > 2.0} {
        lappend problems [format "%s: subthreshold slope %.1f mV/decade gives n = %.2f, outside 1 to 2" $file [expr {1e3 * $swing}] $n]
    } elseif {abs($table_weak / $weak - 1) > 0.03} {
        lappend problems [format "%s: gm/ID %.2f /V in weak inversion against 1/(n UT) = %.2f /V with n = %.3f" $file $table_weak $weak $n]
    }
    return [dict create vgs $vgs_a table $mean slope $slope table_weak $table_weak weak $weak n $n problems $problems]
}

# Return the area of a device at a current and gm/ID in one table, in um2
proc sourb::gmid::area {table vds current target} {
    set id_w [dict get [at $table $vds $target] id_w]
    return [expr {$current / $id_w * [dict get $table header length]}]
}

# Check that the longest L of a device reaches each budget item's area at its gm/ID and
# current, and return the report lines, failing with every item that falls short
proc sourb::gmid::reach {kit tables} {
    set lines {}
    set short {}
    dict for {item entry} [dict get $kit budget] {
        dict with entry {}
        set found {}
        dict for {file table} $tables {
            set header [dict get $table header]
            if {[dict get $header device] eq $device && [dict get $header corner] eq $corner} {
                lappend found [list [dict get $header length] [area $table $vds $current $gmid]]
            }
        }
        if {![llength $found]} {
            error "budget item $item: no $device table at corner $corner"
        }
        set found [lsort -real -index 0 $found]
        lassign [lindex $found end] longest largest

        # Interpolate the L that gives the area, in log-log between table lengths
        set needed ""
        foreach lower [lrange $found 0 end-1] upper [lrange $found 1 end] {
            lassign $lower l0 a0
            lassign $upper l1 a1
            if {$a0 < $area && $a1 >= $area} {
                set needed [expr {exp(log($l0) + log($area / $a0) / log($a1 / $a0) * log($l1 / $l0))}]
            }
        }
        if {[lindex $found 0 1] >= $area} {
            set needed [lindex $found 0 0]
        }
        if {$needed eq ""} {
            lappend short [format "%s needs %g um2 at gm/ID %g and %g uA, but the %s tables stop at L = %g um with %.0f um2" \
                $item $area $gmid [expr {1e6 * $current}] $device $longest $largest]
            lappend lines [format "%-8s %-10s %6.2f %8.0f %8s %10.0f  %s" $item $device [expr {1e6 * $current}] $area - $largest "short"]
        } else {
            lappend lines [format "%-8s %-10s %6.2f %8.0f %8.1f %10.0f  %s" $item $device [expr {1e6 * $current}] $area $needed $largest "reached"]
        }
    }
    return [list $lines $short]
}

# Turn the run folders of some plan items into tables, check each against its second
# source, and return the problems
proc sourb::gmid::convert {kit base line items} {
    set settings [settings $kit]
    set folder [file join $base gmid]
    set problems {}
    foreach item $items {
        lassign $item device length corner
        set stem [name $device $length [dict get $corner name]]
        set run [file join $folder run $stem]
        sourb::spice::figures $run sweeps
        set header [dict create command $line device $device \
            model [dict get $settings devices $device model] width [dict get $settings width] length $length \
            stack [stack $settings $length] corner [dict get $corner name] process [dict get $corner process] \
            temp [dict get $corner temp] vgs [dict get $settings vgs] vds [dict get $settings vds]]
        set file [file join $folder $stem.tab]
        write $file $header [rows $settings $run [dict get $settings width]]
        set table [read $file]
        foreach vds [dict get $settings vds] {
            lappend problems {*}[dict get [second $table $vds] problems]
        }
    }
    return $problems
}

# Turn every run folder into a table, check each against its second source and the budget,
# and return the report lines
proc sourb::gmid::tables {kit base line} {
    set settings [settings $kit]
    set folder [file join $base gmid]
    set plan [plan $kit]
    set problems [convert $kit $base $line $plan]
    if {[llength $problems]} {
        error "gm/ID tables disagree with their second source: [join $problems {; }]"
    }

    # Read back the tables that the report shows and those of the budget's devices
    set first [lindex [sourb::kit::corners $kit] 0]
    set lengths [dict get $settings lengths]
    set wanted {}
    foreach device [dict keys [dict get $settings devices]] {
        foreach length [list [lindex $lengths 0] [lindex $lengths end]] {
            lappend wanted [list $device $length [dict get $first name]]
        }
    }
    dict for {item entry} [dict get $kit budget] {
        foreach length $lengths {
            lappend wanted [list [dict get $entry device] $length [dict get $entry corner]]
        }
    }
    set tables [dict create]
    foreach item [lsort -unique $wanted] {
        set file [file join $folder [name {*}$item].tab]
        dict set tables $file [read $file]
    }

    # Tabulate ID/W against gm/ID at the shortest and longest L of the first corner
    set targets {5 8 10 15 20 25}
    set lines [list [format "gm/ID tables: %d files in %s, W = %g um, L %g to %g um, %d corners" \
        [llength $plan] [file join build [dict get $kit name] gmid] [dict get $settings width] \
        [lindex $lengths 0] [lindex $lengths end] [llength [sourb::kit::corners $kit]]]]
    set vds [dict get $settings listed]
    lappend lines "ID/W in A/um at gm/ID in /V, corner [dict get $first name], |VDS| $vds V"
    lappend lines [format "%-14s %5s[string repeat { %10s} [llength $targets]]" device L/um {*}$targets]
    foreach device [dict keys [dict get $settings devices]] {
        foreach length [list [lindex $lengths 0] [lindex $lengths end]] {
            set table [dict get $tables [file join $folder [name $device $length [dict get $first name]].tab]]
            set figures [lmap target $targets {
                if {[catch {dict get [at $table $vds $target] id_w} id_w]} {
                    string cat -
                } else {
                    format %.3e $id_w
                }
            }]
            lappend lines [format "%-14s %5g[string repeat { %10s} [llength $targets]]" $device $length {*}$figures]
        }
    }

    # Show the second source at the shortest L
    lappend lines [format "%-14s %7s %9s %9s %9s %9s %9s %6s" device L/um VGS/V gm/ID "ln ID" "weak" "1/(nUT)" n]
    foreach device [dict keys [dict get $settings devices]] {
        set length [lindex $lengths 0]
        set table [dict get $tables [file join $folder [name $device $length [dict get $first name]].tab]]
        set figures [second $table $vds]
        lappend lines [format "%-14s %7g %9.3f %9.3f %9.3f %9.3f %9.3f %6.3f" $device $length \
            {*}[lmap key {vgs table slope table_weak weak n} {dict get $figures $key}]]
    }

    # Check the budget's areas
    lappend lines [format "%-8s %-10s %6s %8s %8s %10s  %s" item device I/uA area/um2 L/um "at Lmax" verdict]
    lassign [reach $kit $tables] budget short
    lappend lines {*}$budget
    if {[llength $short]} {
        error "[join $lines \n]\nthe gm/ID tables fall short of the budget: [join $short {; }]"
    }
    return $lines
}
