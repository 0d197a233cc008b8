# MOS sizing from the gm/ID tables

namespace eval sourb::transistor {
    # Tables read so far, by file
    variable cache {}
}

# Return the table of a device, L and corner from a table folder, read once
proc sourb::transistor::table {folder device length corner} {
    variable cache
    set file [file join $folder [sourb::gmid::name $device $length $corner].tab]
    if {![dict exists $cache $file]} {
        dict set cache $file [sourb::gmid::read $file]
    }
    return [dict get $cache $file]
}

# Forget every table read, so that a changed folder is read again
proc sourb::transistor::forget {} {
    variable cache
    set cache {}
}

# Return the two swept VDS about a VDS and the share of the way from the first to the
# second, in whatever order the table holds its sweeps
proc sourb::transistor::bracket_vds {table vds} {
    set file [dict get $table file]
    if {![sourb::finite $vds]} {
        error "$file: VDS '$vds' is not a finite number"
    }
    set swept [lsort -real [dict keys [dict get $table sweeps]]]
    foreach candidate $swept {
        if {abs($candidate - $vds) < 1e-9} {
            return [list $candidate $candidate 0.0]
        }
    }
    if {$vds < [lindex $swept 0] || $vds > [lindex $swept end]} {
        error "$file: VDS = $vds V lies outside its sweeps from [lindex $swept 0] to [lindex $swept end] V"
    }
    foreach low [lrange $swept 0 end-1] high [lrange $swept 1 end] {
        if {$vds > $low && $vds < $high} {
            return [list $low $high [expr {($vds - $low) / double($high - $low)}]]
        }
    }
    error "$file: VDS = $vds V falls between no two sweeps"
}

# Return the row of one sweep at the current density ID/W times L, interpolated in ln ID/W
proc sourb::transistor::sweep_row {table vds density} {
    set rows [sourb::gmid::sweep $table $vds]
    set length [dict get $table header length]
    set target [expr {double($density) / $length}]
    set last [expr {[llength $rows] - 1}]
    if {$target < [lindex $rows 0 2] || $target > [lindex $rows $last 2]} {
        error [format "%s: ID/W %.4g A/um lies outside its sweep at VDS = %s V" [dict get $table file] $target $vds]
    }

    # Bisect on ID/W, which rises with VGS
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 2] <= $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lindex $rows $low] - vgs_a id_a gm_a gds_a sat_a
    lassign [lindex $rows $high] - vgs_b id_b gm_b gds_b sat_b
    if {$id_b <= $id_a} {
        error "[dict get $table file]: ID/W does not rise between VGS $vgs_a and $vgs_b V"
    }
    set share [expr {log($target / $id_a) / log($id_b / $id_a)}]
    set result [dict create id_w $target]
    foreach name {vgs gm_id gds_id vdsat} a [list $vgs_a $gm_a $gds_a $sat_a] b [list $vgs_b $gm_b $gds_b $sat_b] {
        dict set result $name [expr {$a + $share * ($b - $a)}]
    }
    return $result
}

# Return the row of a table at the current density ID/W times L and a VDS, from the two
# sweeps about that VDS at the same ID/W: linear in VDS, and in ln gds/ID for gds/ID
proc sourb::transistor::row {table vds density} {
    lassign [bracket_vds $table $vds] low high share
    set first [sweep_row $table $low $density]
    if {$share == 0.0} {
        return $first
    }
    set second [sweep_row $table $high $density]
    set result [dict create id_w [dict get $first id_w]]
    foreach name {vgs gm_id vdsat} {
        set a [dict get $first $name]
        dict set result $name [expr {$a + $share * ([dict get $second $name] - $a)}]
    }

    # gds/ID must be positive on both sides to be read in ln
    set a [dict get $first gds_id]
    set b [dict get $second gds_id]
    if {$a <= 0 || $b <= 0} {
        error [format "%s: gds/ID of %.4g and %.4g /V at VDS = %s and %s V is not positive, so VDS = %s V cannot be read" \
            [dict get $table file] $a $b $low $high $vds]
    }
    dict set result gds_id [expr {exp(log($a) + $share * log($b / $a))}]
    return $result
}

# Return the two table lengths about L and the share of the way from the first to the second
proc sourb::transistor::bracket {lengths length} {
    set lengths [lsort -real $lengths]
    foreach candidate $lengths {
        if {abs($candidate - $length) <= 1e-9 * $length} {
            return [list $candidate $candidate 0.0]
        }
    }
    if {$length < [lindex $lengths 0] || $length > [lindex $lengths end]} {
        error "L = $length um lies outside the tables' lengths [lindex $lengths 0] to [lindex $lengths end] um"
    }
    for {set index 0} {$index < [llength $lengths] - 1} {incr index} {
        set short [lindex $lengths $index]
        set long [lindex $lengths $index+1]
        if {$length > $short && $length < $long} {
            return [list $short $long [expr {log(double($length) / $short) / log(double($long) / $short)}]]
        }
    }
    error "L = $length um falls between no two table lengths"
}

# Return the operating point of a device of length L at a current density ID/W, read
# from the two tables about L at the same ID/W times L and interpolated in ln L
proc sourb::transistor::point {tables device length corner vds id_w} {
    set folder [dict get $tables folder]
    lassign [bracket [dict get $tables lengths] $length] short long share
    set density [expr {$id_w * $length}]
    set first [row [table $folder $device $short $corner] $vds $density]
    if {$share == 0.0} {
        return [dict replace $first id_w $id_w]
    }
    set second [row [table $folder $device $long $corner] $vds $density]
    set result [dict create id_w $id_w]
    foreach name {vgs gm_id gds_id vdsat} {
        set a [dict get $first $name]
        dict set result $name [expr {$a + $share * ([dict get $second $name] - $a)}]
    }
    return $result
}

# Return ID/W of a device of length L where gm/ID falls to a target, interpolated in
# ln L on ID/W times L
proc sourb::transistor::density {tables device length corner vds gmid} {
    set folder [dict get $tables folder]
    lassign [bracket [dict get $tables lengths] $length] short long share
    set first [expr {[dict get [sourb::gmid::at [table $folder $device $short $corner] $vds $gmid] id_w] * $short}]
    if {$share == 0.0} {
        return [expr {$first / $length}]
    }
    set second [expr {[dict get [sourb::gmid::at [table $folder $device $long $corner] $vds $gmid] id_w] * $long}]
    return [expr {exp(log($first) + $share * log($second / $first)) / $length}]
}

# Return the length that gives a device a gate area at a current and gm/ID, by
# bisection in ln L; the shortest table length when even that is larger
proc sourb::transistor::length_for {tables device corner vds current gmid area} {
    set lengths [lsort -real [dict get $tables lengths]]
    set short [lindex $lengths 0]
    set long [lindex $lengths end]
    set size [list apply {{tables device corner vds current gmid length} {
        expr {$current / [sourb::transistor::density $tables $device $length $corner $vds $gmid] * $length}
    }} $tables $device $corner $vds $current $gmid]
    if {[{*}$size $short] >= $area} {
        return $short
    }
    if {[{*}$size $long] < $area} {
        error [format "%s needs more than L = %g um for %.0f um2 at gm/ID %g and %.3g A" $device $long $area $gmid $current]
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($short * $long)}]
        if {[{*}$size $middle] < $area} {
            set short $middle
        } else {
            set long $middle
        }
    }
    return $long
}

# Round a length up to the layout grid, as one unit or a stack of equal units no longer
# than the longest unit, and return {L stack unit}
proc sourb::transistor::stack {settings length} {
    set step [dict get $settings length_grid]
    set unit [dict get $settings unit]
    set count [expr {max(1, int(ceil(double($length) / $unit - 1e-9)))}]
    set each [expr {double([format %.6f [expr {ceil(double($length) / $count / $step - 1e-9) * $step}]])}]
    return [list [expr {double([format %.6f [expr {$count * $each}]])}] $count $each]
}

# Split a width into equal fingers no wider than the widest finger, each on the layout
# grid, their count a whole multiple (2 by default, for common-centroid order), and
# return {W fingers finger}
proc sourb::transistor::fingers {settings width {multiple 2}} {
    set widest [dict get $settings finger]
    set step [dict get $settings width_grid]
    set count [expr {$multiple * int(ceil(double($width) / ($multiple * $widest) - 1e-9))}]
    set count [expr {max($multiple, $count)}]
    set each [expr {double([format %.6f [expr {ceil(double($width) / $count / $step - 1e-9) * $step}]])}]
    return [list [expr {double([format %.6f [expr {$count * $each}]])}] $count $each]
}

# Return the drawn size of a device with its operating point at a current
proc sourb::transistor::drawn {tables device width length number finger count each current vds corner} {
    set point [point $tables $device $length $corner $vds [expr {$current / $width}]]
    return [dict merge [dict create device $device w $width l $length fingers $number finger $finger \
        stack $count unit $each area [expr {$width * $length}] current $current vds $vds] $point]
}

# Size one device at a current and gm/ID, at a given L or at the L that reaches an area,
# and return its drawn size and operating point at the sizing corner
proc sourb::transistor::size {tables settings device current gmid vds corner {length ""} {area ""} {multiple 2}} {
    if {$current <= 0} {
        error "$device: current $current A is not positive"
    }
    if {$length eq ""} {
        set length [length_for $tables $device $corner $vds $current $gmid $area]
    }
    lassign [stack $settings $length] length count each
    set id_w [density $tables $device $length $corner $vds $gmid]
    lassign [fingers $settings [expr {$current / $id_w}] $multiple] width number finger
    return [dict merge [drawn $tables $device $width $length $number $finger $count $each $current $vds $corner] \
        [list gmid_target $gmid]]
}

# Return the operating point of a sized device at another current, corner or VDS
proc sourb::transistor::at {tables device current corner {vds ""}} {
    if {$vds eq ""} {
        set vds [dict get $device vds]
    }
    return [point $tables [dict get $device device] [dict get $device l] $corner $vds \
        [expr {$current / [dict get $device w]}]]
}

# Return ID/W of a device of length L at a VGS, interpolated in ln ID/W on the VGS grid and
# in ln L on ID/W times L
proc sourb::transistor::density_at_vgs {tables device length corner vds vgs} {
    set folder [dict get $tables folder]
    lassign [bracket [dict get $tables lengths] $length] short long share
    set values {}
    foreach size [lsort -unique -real [list $short $long]] {
        set rows [sourb::gmid::sweep [table $folder $device $size $corner] $vds]
        set grid [lmap row $rows {lindex $row 1}]
        set index [lsearch -real -sorted -bisect $grid $vgs]

        # Read a VGS on the last grid point from the last interval
        if {$index == [llength $rows] - 1 && $vgs == [lindex $grid end]} {
            incr index -1
        }
        if {$index < 0 || $index >= [llength $rows] - 1} {
            error "$device: VGS $vgs V lies outside the sweep of L = $size um"
        }
        lassign [lindex $rows $index] - vgs_a id_a
        lassign [lindex $rows $index+1] - vgs_b id_b
        set part [expr {($vgs - $vgs_a) / ($vgs_b - $vgs_a)}]
        lappend values [expr {exp(log($id_a) + $part * log($id_b / $id_a)) * $size}]
    }
    if {[llength $values] == 1} {
        return [expr {[lindex $values 0] / $length}]
    }
    lassign $values first second
    return [expr {exp(log($first) + $share * log($second / $first)) / $length}]
}

# Size a diode-connected device of length L to carry a current at a VGS. A device whose
# fingers would fall under the narrowest finger is made a whole multiple of L longer, since
# the tables' width does not describe the narrow-width shift of VT that sets a diode's VGS.
proc sourb::transistor::diode {tables settings device current vgs vds corner length} {
    set narrowest [dict get $settings narrowest]
    for {set multiple 1} {$multiple <= 8} {incr multiple} {
        lassign [stack $settings [expr {$multiple * $length}]] longer count each
        set id_w [density_at_vgs $tables $device $longer $corner $vds $vgs]
        lassign [fingers $settings [expr {$current / $id_w}]] width number finger
        if {$finger >= $narrowest - 1e-9} {
            return [drawn $tables $device $width $longer $number $finger $count $each $current $vds $corner]
        }
    }
    error "$device: no length up to 8 x $length um gives a diode for $current A with fingers of $narrowest um"
}

# Size a device at a W/L and a gate area, and return its drawn size and operating point
proc sourb::transistor::aspect {tables settings device current ratio area vds corner} {
    if {$current <= 0 || $ratio <= 0 || $area <= 0} {
        error "$device: current $current A, W/L $ratio and area $area um2 are not all positive"
    }
    lassign [stack $settings [expr {sqrt($area / double($ratio))}]] length count each
    lassign [fingers $settings [expr {$ratio * $length}]] width number finger
    return [drawn $tables $device $width $length $number $finger $count $each $current $vds $corner]
}

# Return a copy of a sized device scaled down in W and L by a factor at the same W/L, or
# in W alone to a number of its fingers, with its operating point at a current
proc sourb::transistor::scaled {tables settings device current corner {factor 1} {fingers ""}} {
    set name [dict get $device device]
    set vds [dict get $device vds]
    if {$fingers ne ""} {
        set length [dict get $device l]
        set count [dict get $device stack]
        set each [dict get $device unit]
        set finger [dict get $device finger]
        set number $fingers
        set width [expr {$number * $finger}]
    } else {
        lassign [stack $settings [expr {[dict get $device l] / double($factor)}]] length count each
        lassign [fingers $settings [expr {[dict get $device w] * $length / [dict get $device l]}] 1] width number finger
    }
    return [drawn $tables $name $width $length $number $finger $count $each $current $vds $corner]
}

# Return a copy of a sized device that carries a current at the device's own VGS and VDS,
# in whole fingers of the device's finger width and at the length where they carry it,
# starting from a length shorter by a factor. ID/W depends on the finger width, so a copy
# of other fingers would not carry its share.
proc sourb::transistor::copy {tables settings device current corner factor} {
    set name [dict get $device device]
    set vds [dict get $device vds]
    set vgs [dict get $device vgs]
    set finger [dict get $device finger]
    set start [expr {[dict get $device l] / double($factor)}]
    set number [expr {max(1, round($current / [density_at_vgs $tables $name $start $corner $vds $vgs] / $finger))}]
    set wanted [expr {$current / ($number * $finger)}]

    # Bisect in ln L, since ID/W falls as L grows
    set lengths [dict get $tables lengths]
    set short [lindex $lengths 0]
    set long [lindex $lengths end]
    foreach edge [list $short $long] sense {1 -1} {
        if {$sense * ([density_at_vgs $tables $name $edge $corner $vds $vgs] - $wanted) < 0} {
            error "$name: no length within the tables carries [format %.4g $current] A in $number fingers of $finger um"
        }
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($short * $long)}]
        if {[density_at_vgs $tables $name $middle $corner $vds $vgs] > $wanted} {
            set short $middle
        } else {
            set long $middle
        }
    }
    lassign [stack $settings [expr {sqrt($short * $long)}]] length count each
    return [drawn $tables $name [expr {$number * $finger}] $length $number $finger $count $each $current $vds $corner]
}
