# Tile plan

namespace eval sourb::plan {}

# Return the role and emitter net of every position of the PNP array
proc sourb::plan::roles {kit} {
    set array [dict get $kit array]
    set rows [dict get $array rows]
    set columns [dict get $array columns]
    lassign [dict get $array q1] q1_row q1_column
    lassign [dict get $array q3] q3_row q3_column
    set ratio [dict get $kit design emitter_ratio]

    # Q2 fills the square block around Q1 whose size gives the ratio
    if {![string is integer -strict $ratio] || $ratio < 2} {
        error "emitter ratio $ratio does not fill an odd square block around Q1"
    }
    set side [expr {int(round(sqrt($ratio + 1)))}]
    if {$side * $side != $ratio + 1 || $side % 2 == 0} {
        error "emitter ratio $ratio does not fill an odd square block around Q1"
    }
    set reach [expr {$side / 2}]
    if {$q1_row - $reach < 0 || $q1_row + $reach >= $rows
            || $q1_column - $reach < 0 || $q1_column + $reach >= $columns} {
        error "the Q2 block around Q1 does not fit in $rows x $columns units"
    }
    if {abs($q3_row - $q1_row) <= $reach && abs($q3_column - $q1_column) <= $reach} {
        error "Q3 lies inside the Q2 block"
    }

    set roles {}
    set count 0
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {$row == $q1_row && $column == $q1_column} {
                set role q1
            } elseif {abs($row - $q1_row) <= $reach && abs($column - $q1_column) <= $reach} {
                set role q2
            } elseif {$row == $q3_row && $column == $q3_column} {
                set role q3
            } else {
                set role dummy
            }
            dict set roles $row $column $role
        }
    }
    return $roles
}

# Emitter net of each role; a dummy's emitter is tied to its base
proc sourb::plan::net {role} {
    return [dict get {q1 e1 q2 e2 q3 e3 dummy vss} $role]
}

# Round a length to the layout grid
proc sourb::plan::snap {kit value} {
    set grid [dict get $kit grid]
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc sourb::plan::box {kit x0 y0 x1 y1} {
    lmap value [list $x0 $y0 $x1 $y1] {snap $kit $value}
}

# Build the tile plan of the PNP array
proc sourb::plan::array {kit} {
    set unit [dict get $kit cells pnp_unit]
    set ring [dict get $kit cells guard_ring]
    set array [dict get $kit array]
    set layers [dict get $kit layers]
    set pitch [dict get $unit pitch]
    set rows [dict get $array rows]
    set columns [dict get $array columns]
    set roles [roles $kit]
    set width [expr {$columns * $pitch}]
    set height [expr {$rows * $pitch}]

    # Place the units, each named after its role
    set units {}
    set counts {q1 0 q2 0 q3 0 dummy 0}
    dict for {row line} $roles {
        dict for {column role} $line {
            dict incr counts $role
            set name $role[expr {$role in {q1 q3} ? "" : "_[dict get $counts $role]"}]
            lappend units [dict create name $name role $role net [net $role] \
                row $row column $column \
                x [snap $kit [expr {$column * $pitch}]] y [snap $kit [expr {$row * $pitch}]]]
        }
    }

    # Close the guard ring around the whole array
    set space [dict get $ring space]
    set ring_width [dict get $ring width]
    set guard [dict create cell guard_ring width $ring_width \
        box [box $kit [expr {-$space}] [expr {-$space}] [expr {$width + $space}] [expr {$height + $space}]]]
    set ring_bottom [expr {-$space - $ring_width}]

    # Lay one emitter bus per net below the ring
    set bus_space [dict get $array bus_space]
    set bus_width [dict get $array bus_width]
    set buses {}
    set top $ring_bottom
    foreach net {e1 e2 e3} {
        set bus_top [expr {$top - $bus_space}]
        set bus_bottom [expr {$bus_top - $bus_width}]
        dict set buses $net [list $bus_bottom $bus_top]
        set top $bus_bottom
    }

    set shapes {}
    set half_track [expr {[dict get $unit track_width] / 2.0}]
    set via_half 0.15
    set middle [expr {$pitch / 2.0}]

    # Run the emitter tracks over every column down to their buses
    for {set column 0} {$column < $columns} {incr column} {
        dict for {net offset} [dict get $unit tracks] {
            set x [expr {$column * $pitch + $offset}]
            lassign [dict get $buses $net] bus_bottom bus_top
            lappend shapes [list [dict get $layers track] $net \
                {*}[box $kit [expr {$x - $half_track}] $bus_bottom [expr {$x + $half_track}] $height]]
            lappend shapes [list [dict get $layers via23] $net \
                {*}[box $kit [expr {$x - $half_track}] $bus_bottom [expr {$x + $half_track}] $bus_top]]
        }
    }

    # Drop a via from each active emitter to its track, and tie each dummy to its base
    lassign [dict get $unit emitter_pad] - pad_bottom - -
    lassign [dict get $unit base_ring] base_edge - - -
    set base_inner [expr {$base_edge + [dict get $unit base_width]}]
    foreach entry $units {
        dict with entry {
            if {$role eq "dummy"} {
                lappend shapes [list [dict get $layers strap] vss \
                    {*}[box $kit [expr {$x + $middle - 0.5}] [expr {$y + $base_inner - 0.05}] \
                        [expr {$x + $middle + 0.5}] [expr {$y + $pad_bottom + 0.05}]]]
                continue
            }
            set track [expr {$x + [dict get $unit tracks $net]}]
            lappend shapes [list [dict get $layers via12] $net \
                {*}[box $kit [expr {$track - $via_half}] [expr {$y + $middle - $via_half}] \
                    [expr {$track + $via_half}] [expr {$y + $middle + $via_half}]]]
        }
    }

    # Span each bus over all columns
    set bus_left $ring_bottom
    set bus_right [expr {$width - $ring_bottom}]
    dict for {net span} $buses {
        lassign $span bus_bottom bus_top
        lappend shapes [list [dict get $layers bus] $net {*}[box $kit $bus_left $bus_bottom $bus_right $bus_top]]
    }

    # Join the collector rings to the guard ring at the middle of each side
    set strap_half 0.5
    set ring_metal [dict get $layers ring]
    foreach {x0 y0 x1 y1} [list \
            [expr {-$space}] [expr {$height / 2.0 - $strap_half}] 0 [expr {$height / 2.0 + $strap_half}] \
            $width [expr {$height / 2.0 - $strap_half}] [expr {$width + $space}] [expr {$height / 2.0 + $strap_half}] \
            [expr {$width / 2.0 - $strap_half}] $height [expr {$width / 2.0 + $strap_half}] [expr {$height + $space}] \
            [expr {$width / 2.0 - $strap_half}] [expr {-$space}] [expr {$width / 2.0 + $strap_half}] 0] {
        lappend shapes [list $ring_metal vss {*}[box $kit $x0 $y0 $x1 $y1]]
    }

    # Label the ports on metal
    set ports {}
    dict for {net span} $buses {
        lassign $span bus_bottom bus_top
        lappend ports [list $net [dict get $layers bus] {*}[box $kit $bus_left $bus_bottom [expr {$bus_left + 1.0}] $bus_top]]
    }
    set ring_top [expr {$height + $space}]
    lappend ports [list vss $ring_metal {*}[box $kit 0 $ring_top 1.0 [expr {$ring_top + $ring_width}]]]

    return [dict create kit [dict get $kit name] cell pnp_array unit pnp_unit \
        grid [dict get $kit grid] pitch $pitch rows $rows columns $columns \
        units $units guard_ring $guard shapes $shapes ports $ports]
}

# Write a plan as a Tcl dictionary, one entry per line
proc sourb::plan::write {plan file command} {
    set handle [open $file w]
    puts $handle "# Generated by $command; do not edit"
    dict for {key value} $plan {
        if {$key in {units shapes ports}} {
            puts $handle "$key {"
            foreach item $value {puts $handle "    [list $item]"}
            puts $handle "}"
        } else {
            puts $handle [list $key $value]
        }
    }
    close $handle
}

# Read a plan file and check that it holds what the tiler needs
proc sourb::plan::read {file} {
    set text [sourb::text $file plan]
    regsub -all -line {^\s*#.*$} $text {} text
    if {[catch {dict size $text}]} {
        error "plan $file is not a Tcl dictionary"
    }
    foreach key {kit cell grid pitch units} {
        if {![dict exists $text $key]} {
            error "plan $file has no '$key'"
        }
    }
    foreach unit [dict get $text units] {
        if {[catch {dict size $unit}] || ![dict exists $unit role] || ![dict exists $unit x] || ![dict exists $unit y]} {
            error "plan $file has a garbled unit: $unit"
        }
        foreach key {x y} {
            if {![string is double -strict [dict get $unit $key]]} {
                error "plan $file has a unit with $key = '[dict get $unit $key]'"
            }
        }
    }
    return $text
}
