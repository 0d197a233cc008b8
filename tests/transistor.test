# Table reads between VDS sweeps

source [file join [file dirname [info script]] common.tcl]

set kit [sourb::kit::load sky130]
set tt [sourb::kit::named $kit tt]
set work [makeDirectory work]
set folder [file join $cases transistor]
set stem pfet_01v8_l1_tt.tab

# Return the tables of a case folder as the sizing passes them
proc tables {name} {
    dict create folder [file join $::folder $name] lengths {1}
}

# Return the row of a case table at a VDS and ID/W, read from the file's text
proc row_of {name vds id_w} {
    set found {}
    foreach line [split [sourb::text [file join $::folder $name $::stem] case] \n] {
        if {[llength $line] == 6 && [string is double -strict [lindex $line 0]]
                && abs([lindex $line 0] - $vds) < 1e-9 && abs([lindex $line 2] / $id_w - 1) < 1e-9} {
            lappend found $line
        }
    }
    if {[llength $found] != 1} {
        error "$name holds [llength $found] rows at VDS = $vds V and ID/W = $id_w A/um"
    }
    lassign [lindex $found 0] - vgs - gm_id gds_id vdsat
    return [dict create vgs $vgs gm_id $gm_id gds_id $gds_id vdsat $vdsat]
}

# Return the point expected between two rows at a share of the way from the first
proc between {first second share} {
    set result {}
    foreach name {vgs gm_id vdsat} {
        dict set result $name [expr {[dict get $first $name] + $share * ([dict get $second $name] - [dict get $first $name])}]
    }
    dict set result gds_id [expr {exp(log([dict get $first gds_id]) + $share * log([dict get $second gds_id] / [dict get $first gds_id]))}]
    return $result
}

# Return 1 when a point matches the expected one to 1e-9, or else both
proc agrees {point expected} {
    foreach name {vgs gm_id gds_id vdsat} {
        if {abs([dict get $point $name] / [dict get $expected $name] - 1) > 1e-9} {
            return [list $point $expected]
        }
    }
    return 1
}

# Return the point of the pfet_01v8 case at L = 1 um, ID/W 40 nA/um and a VDS
proc read_at {name vds} {
    sourb::transistor::point [tables $name] pfet_01v8 1 tt $vds 4e-8
}

# Exact sweeps
foreach name {two_up two_down} {
    test transistor-exact-$name "an exact VDS returns its own sweep's row ($name)" -body {
        set low [read_at $name 0.2]
        set high [read_at $name 0.4]
        puts "  $name: gds/ID [dict get $low gds_id] /V at 0.2 V, [dict get $high gds_id] /V at 0.4 V"
        list [agrees $low [row_of $name 0.2 4e-8]] [agrees $high [row_of $name 0.4 4e-8]]
    } -result {1 1}
}

# Between two sweeps, in both orders
foreach name {two_up two_down} {
    test transistor-middle-$name "VDS 0.3 V lies halfway, linear in VGS and in ln gds/ID ($name)" -body {
        set point [read_at $name 0.3]
        set expected [between [row_of $name 0.2 4e-8] [row_of $name 0.4 4e-8] 0.5]
        puts [format "  %s: gds/ID %.6f /V at 0.3 V against %.6f /V worked out from the rows" $name \
            [dict get $point gds_id] [dict get $expected gds_id]]
        agrees $point $expected
    } -result 1

    test transistor-quarter-$name "VDS 0.25 V lies a quarter of the way from 0.2 V ($name)" -body {
        agrees [read_at $name 0.25] [between [row_of $name 0.2 4e-8] [row_of $name 0.4 4e-8] 0.25]
    } -result 1
}

test transistor-orders "both orders of the sweeps give the same points" -body {
    lmap vds {0.2 0.25 0.3 0.4} {expr {[read_at two_up $vds] eq [read_at two_down $vds]}}
} -result {1 1 1 1}

test transistor-same-density "the two sweeps are read at the same ID/W, which lies on a different VGS row in each" -body {
    list [expr {[dict get [read_at two_up 0.3] id_w] == 4e-8}] [dict get [row_of two_up 0.2 4e-8] vgs] \
        [dict get [row_of two_up 0.4 4e-8] vgs]
} -result {1 0.7000 0.6000}

# The bracket among three sweeps
foreach name {three_up three_down} {
    test transistor-bracket-$name "VDS 0.4 V takes the sweeps at 0.3 and 0.5 V, 0.25 V those at 0.2 and 0.3 V ($name)" -body {
        set upper [read_at $name 0.4]
        set lower [read_at $name 0.25]
        puts [format "  %s: gds/ID %.6f /V at 0.4 V, %.6f /V at 0.25 V" $name [dict get $upper gds_id] [dict get $lower gds_id]]
        list [agrees $upper [between [row_of $name 0.3 4e-8] [row_of $name 0.5 4e-8] 0.5]] \
            [agrees $lower [between [row_of $name 0.2 4e-8] [row_of $name 0.3 4e-8] 0.5]]
    } -result {1 1}
}

test transistor-bracket-wide "the outer pair would give another gds/ID at 0.4 V, so the test tells them apart" -body {
    set wide [between [row_of three_up 0.2 4e-8] [row_of three_up 0.5 4e-8] [expr {2.0 / 3}]]
    expr {abs([dict get $wide gds_id] / [dict get [read_at three_up 0.4] gds_id] - 1) > 0.1}
} -result 1

# Outside the swept span
foreach name {two_up two_down} {
    test transistor-outside-$name "a VDS just below or above the swept span fails naming the file and the VDS ($name)" -body {
        list [failure {read_at $name 0.1999}] [failure {read_at $name 0.4001}]
    } -match glob -result [list "*$name/$stem: VDS = 0.1999 V lies outside its sweeps from 0.2 to 0.4 V" \
        "*$name/$stem: VDS = 0.4001 V lies outside its sweeps from 0.2 to 0.4 V"]
}

# Snap a VDS within 1e-9 V of either end of the span onto its sweep
foreach {name vds row} {
    two_up 0.1999999991 0.2
    two_up 0.4000000009 0.4
    two_down 0.1999999991 0.2
    two_down 0.4000000009 0.4
} {
    test transistor-snap-$name-$row "VDS $vds V, 0.9 nV from the end, reads the sweep at $row V ($name)" -body {
        agrees [read_at $name $vds] [row_of $name $row 4e-8]
    } -result 1
}

foreach name {two_up two_down} {
    test transistor-snap-outside-$name "VDS 1.1 nV below or above the swept span fails ($name)" -body {
        list [failure {read_at $name 0.1999999989}] [failure {read_at $name 0.4000000011}]
    } -match glob -result [list "*$name/$stem: VDS = 0.1999999989 V lies outside its sweeps from 0.2 to 0.4 V" \
        "*$name/$stem: VDS = 0.4000000011 V lies outside its sweeps from 0.2 to 0.4 V"]
}

# Hold ID/W within the rows of a sweep, 10 to 80 nA/um at VDS 0.2 V
foreach {label id_w result} {
    inside-low 1e-8 0.5
    past-low 9.999e-9 {*two_up/pfet_01v8_l1_tt.tab: ID/W 9.999e-09 A/um lies outside its sweep at VDS = 0.2 V}
    inside-high 8e-8 0.8
    past-high 8.001e-8 {*two_up/pfet_01v8_l1_tt.tab: ID/W 8.001e-08 A/um lies outside its sweep at VDS = 0.2 V}
} {
    test transistor-density-$label "ID/W of $id_w A/um at VDS 0.2 V [expr {[string match inside* $label] ? "reads VGS $result V" : "fails"}]" -body {
        if {[catch {sourb::transistor::point [tables two_up] pfet_01v8 1 tt 0.2 $id_w} point]} {
            return $point
        }
        dict get $point vgs
    } -match glob -result $result
}

# Hold VGS within the grid of a sweep, 0.5 to 0.8 V
foreach {label vgs result} {
    inside-low 0.5 1.00000e-08
    past-low 0.4999 {pfet_01v8: VGS 0.4999 V lies outside the sweep of L = 1 um}
    inside-high 0.7999 7.99446e-08
    at-high 0.8 8.00000e-08
    past-high 0.8001 {pfet_01v8: VGS 0.8001 V lies outside the sweep of L = 1 um}
} {
    test transistor-vgs-$label "VGS $vgs V at VDS 0.2 V [expr {[string match past* $label] ? "fails" : "reads ID/W $result A/um"}]" -body {
        if {[catch {sourb::transistor::density_at_vgs [tables two_up] pfet_01v8 1 tt 0.2 $vgs} density]} {
            return $density
        }
        format %.5e $density
    } -result $result
}

# Hold L within the tables' lengths, snapped within 1e-9 of L to the end lengths
foreach {label length result} {
    inside-low 0.49999999955 {0.5 0.5 0.0}
    past-low 0.49999999945 {L = 0.49999999945 um lies outside the tables' lengths 0.5 to 100 um}
    inside-high 100.00000009 {100 100 0.0}
    past-high 100.00000011 {L = 100.00000011 um lies outside the tables' lengths 0.5 to 100 um}
} {
    test transistor-length-$label "L of $length um [expr {[string match inside* $label] ? "takes the end length" : "fails"}]" -body {
        catch {sourb::transistor::bracket {0.5 1 2 100} $length} bracket
        set bracket
    } -result $result
}

test transistor-vds-garbled "a VDS that is not a number fails naming the file" -body {
    failure {read_at two_up 0.3x}
} -match glob -result "*two_up/$stem: VDS '0.3x' is not a finite number"

# Broken tables
test transistor-garbled-row "a row whose VDS is garbled fails with its line" -body {
    failure {sourb::gmid::read [file join $folder garbled_row.tab]}
} -match glob -result {*garbled_row.tab:18: '0.4o0' is not a finite number}

test transistor-unnamed-row "a row at a VDS that the header does not name fails" -body {
    failure {sourb::gmid::read [file join $folder unnamed_row.tab]}
} -match glob -result {*unnamed_row.tab has a row at VDS = 0.300 V, which its header does not name}

test transistor-garbled-header "a header VDS that is not a number fails" -body {
    failure {sourb::gmid::read [file join $folder garbled_header.tab]}
} -match glob -result {*garbled_header.tab names VDS '0.4x' in its header, which is not a positive number}

test transistor-twice-header "a header that names one VDS twice fails" -body {
    failure {sourb::gmid::read [file join $folder twice_header.tab]}
} -match glob -result {*twice_header.tab names VDS = 0.2 V twice in its header}

test transistor-zero-gds "a gds/ID of zero on one side fails instead of reading ln 0" -body {
    list [failure {read_at zero_gds 0.3}] [dict get [read_at zero_gds 0.2] gds_id]
} -match glob -result [list "*zero_gds/$stem: gds/ID of 0.4 and 0 /V at VDS = 0.2 and 0.4 V is not positive, so VDS = 0.3 V cannot be read" 0.4]

# Sized devices
test transistor-at "a sized device is read at its own VDS or at one passed" -body {
    set device [dict create device pfet_01v8 l 1 w 10.0 vds 0.2]
    set own [sourb::transistor::at [tables two_up] $device 4e-7 tt]
    set passed [sourb::transistor::at [tables two_up] $device 4e-7 tt 0.3]
    list [expr {$own eq [read_at two_up 0.2]}] [expr {$passed eq [read_at two_up 0.3]}]
} -result {1 1}

# Copy a device in whole fingers only where a length within the tables carries the current,
# read from the SKY130 tables of the build. The current density may not pass the table's at
# the shortest length or fall below it at the longest.
set built [dict create folder [file join $sourb::build sky130 gmid] lengths [dict get $kit gmid lengths]]

foreach {label edge factor result} {
    short-inside 0.5 0.999999 {1 0.55}
    short-past 0.5 1.000001 fails
    long-inside 100 1.000001 {1 100.0}
    long-past 100 0.999999 fails
} {
    test transistor-copy-$label "a copy at $factor times the current density of L = $edge um at VGS 0.6 V [expr {$result eq "fails" ? "fails" : "is drawn"}]" -body {
        set density [sourb::transistor::density_at_vgs $built pfet_01v8 $edge tt 0.2 0.6]
        set current [expr {2 * $density * $factor}]
        puts [format "  %s um: ID/W %.6e A/um, copy current %.6e A in one finger of 2 um" $edge $density $current]
        set device [dict create device pfet_01v8 vds 0.2 vgs 0.6 finger 2 l $edge]
        if {[catch {sourb::transistor::copy $built {unit 20 length_grid 0.05} $device $current tt 1} copy]} {
            set expected "pfet_01v8: no length within the tables carries [format %.4g $current] A in 1 fingers of 2 um"
            return [expr {$copy eq $expected ? "fails" : $copy}]
        }
        list [dict get $copy fingers] [dict get $copy l]
    } -result $result
}

# The kit's own device against an ngspice operating point: MP1 as the sizing draws it,
# 12 fingers of 4.27 um, each a stack of 3 x 19.7 um, at 1.594 uA and VDS 0.326 V, tt,
# 27 C. gds/ID from the tables must lie within 20% of ngspice's, which a factor of 2 misses.
test transistor-ngspice-mp1 "gds/ID of MP1 at VDS 0.326 V from the tables agrees within 20% with an ngspice operating point" -body {
    set settings [sourb::gmid::settings $kit]
    set current 1.594e-6
    set width 51.24
    set length 59.1
    set vds 0.326

    # Sweep only the two VDS of the kit's grid about 0.326 V, at the two lengths about 59.1 um
    set grid [lsort -real [dict get $settings vds]]
    set index [lsearch -real -sorted -bisect $grid $vds]
    set pair [lrange $grid $index $index+1]
    set pair_kit $kit
    dict set pair_kit gmid vds $pair
    dict set settings vds $pair
    set base [file join $work mp1]
    set lengths {40 60}
    set folders {}
    foreach size $lengths {
        set run [sourb::gmid::name pfet_01v8 $size tt]
        sourb::spice::prepare [file join $base $run] [sourb::gmid::deck $pair_kit pfet_01v8 $size $tt] [sourb::kit::init $kit]
        lappend folders $run
    }
    sourb::spice::batch $base $folders mp1
    foreach size $lengths run $folders {
        set header [dict create command test device pfet_01v8 model sky130_fd_pr__pfet_01v8 width 4 length $size \
            stack [sourb::gmid::stack $settings $size] corner tt process tt temp 27 vgs [dict get $settings vgs] vds $pair]
        sourb::gmid::write [file join $base $run.tab] $header [sourb::gmid::rows $settings [file join $base $run] 4]
    }
    set point [sourb::transistor::point [dict create folder $base lengths $lengths] pfet_01v8 $length tt $vds \
        [expr {$current / $width}]]

    # Find the gate voltage for the current near the table's VGS, then take gds from an AC
    # run at 1 Hz with 1 V on the drain
    set lines [list "* SOURB gds/ID of MP1, 12 fingers of 4.27 um, each 3 x 19.7 um" \
        {*}[sourb::kit::models $kit $tt] ".temp 27" "vg g 0 0" "vd d 0 dc -$vds ac 1" "vs s 0 0"]
    for {set finger 0} {$finger < 12} {incr finger} {
        for {set unit 0} {$unit < 3} {incr unit} {
            set upper [expr {$unit == 0 ? "d" : "n${finger}_$unit"}]
            set lower [expr {$unit == 2 ? "s" : "n${finger}_[expr {$unit + 1}]"}]
            lappend lines "x${finger}_$unit $upper g $lower 0 sky130_fd_pr__pfet_01v8 w=4.27 l=19.7"
        }
    }
    set gate [dict get $point vgs]
    lappend lines ".control" [format "dc vg %.4f %.4f -0.0005" [expr {0.05 - $gate}] [expr {-0.05 - $gate}]] \
        "meas dc gate find v(g) when i(vs)=-$current" "alter vg dc = \$&gate" "op" \
        "let drain_current = -i(vs)" "print drain_current" "ac lin 1 1 1" \
        "let gds_id = abs(real(i(vd))) / op1.drain_current" "print gds_id" "quit" ".endc" ".end"
    set values [sourb::spice::run [file join $work mp1_op] [join $lines \n]\n {drain_current gds_id} [sourb::kit::init $kit]]
    set model [dict get $values gds_id]
    set ratio [expr {[dict get $point gds_id] / $model}]
    puts [format "  MP1 at %.3f uA, VDS %.3f V, tt: gds/ID %.4f /V from the tables (VDS %s and %s V, L 40 and 60 um), %.4f /V from ngspice at %.4f uA, ratio %.3f" \
        [expr {1e6 * $current}] $vds [dict get $point gds_id] {*}$pair $model [expr {1e6 * [dict get $values drain_current]}] $ratio]
    expr {abs($ratio - 1) <= 0.2 ? "agrees" : "ratio $ratio"}
} -result agrees

cleanupTests
