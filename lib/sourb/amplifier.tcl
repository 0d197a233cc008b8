# Amplifier, mirrors and bias

namespace eval sourb::amplifier {
    # Instances of each sized device
    variable instances {
        mirror {MP1 MP2 MP3}
        spare {MP4}
        reference {MP5}
        cascode {MC1 MC2 MC3 MC4}
        reference_cascode {MC5}
        diode {MPB}
        input {MI1 MI2}
        source {MS1 MS2}
        source_diode {MSB}
        fold {MF1 MF2}
        load {ML1 ML2}
    }

    # Gate capacitance of a weak-inversion input device as a share of Cox W L: the gate
    # couples mostly to the bulk, about (n - 1)/n of it with n near 1.4
    variable weak_gate 0.3
}

# Return the settings of one device role
proc sourb::amplifier::role {settings name} {
    if {![dict exists $settings devices $name]} {
        error "the sizing input has no device role $name"
    }
    set role [dict get $settings devices $name]
    sourb::need $role {device vds} "device role $name"
    return $role
}

# Return the branch currents of the amplifier and bias from the core's mirror current. The
# reference branch carries a fraction of it, and every bias unit carries the reference
# current: the tail a number of units, each folded cascode a number of units, and each
# source the sum of its input device's and its cascode's currents.
proc sourb::amplifier::currents {settings current} {
    set amplifier [dict get $settings amplifier]
    foreach key {reference tail fold} {
        set value [dict get $amplifier $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "amplifier $key '$value' is not a whole number of units"
        }
    }
    if {[dict get $amplifier tail] % 2} {
        error "the tail of [dict get $amplifier tail] units does not split between two input devices"
    }
    set unit [expr {double($current) / [dict get $amplifier reference]}]
    set input [expr {$unit * [dict get $amplifier tail] / 2}]
    set fold [expr {$unit * [dict get $amplifier fold]}]
    return [dict create mirror $current spare $current cascode $current reference $unit \
        reference_cascode $unit diode $unit bias $unit unit $unit tail [expr {2 * $input}] \
        input $input fold $fold load $fold source [expr {$input + $fold}] source_diode $unit \
        source_units [expr {[dict get $amplifier tail] / 2 + [dict get $amplifier fold]}]]
}

# Size every device from the core's mirror current and the areas of the matched ones
proc sourb::amplifier::size {tables settings current areas corner} {
    set flows [currents $settings $current]
    set devices {}

    # Size the matched devices at their areas, the input pair at its W/L
    set role [role $settings input]
    dict set devices input [sourb::transistor::aspect $tables $settings [dict get $role device] \
        [dict get $flows input] [dict get $role ratio] [dict get $areas input] [dict get $role vds] $corner]
    set multiple [expr {2 * [dict get $flows source_units]}]
    foreach name {mirror source load} {
        set role [role $settings $name]
        dict set devices $name [sourb::transistor::size $tables $settings [dict get $role device] \
            [dict get $flows $name] [dict get $role gmid] [dict get $role vds] $corner "" [dict get $areas $name] \
            [expr {$name eq "source" ? $multiple : 2}]]
    }

    # Size the cascodes and the bias unit at their own lengths, or longer where a cascode's
    # area is given
    foreach name {cascode fold bias} {
        set role [role $settings $name]
        set length [dict get $role length]
        if {[dict exists $areas $name]} {
            set length [expr {max($length, [sourb::transistor::length_for $tables [dict get $role device] $corner \
                [dict get $role vds] [dict get $flows $name] [dict get $role gmid] [dict get $areas $name]])}]
        }
        dict set devices $name [sourb::transistor::size $tables $settings [dict get $role device] \
            [dict get $flows $name] [dict get $role gmid] [dict get $role vds] $corner $length]
    }

    # Copy the unmatched mirrors shorter by a factor, each as wide as it must be to carry its
    # current at the mirror's own VGS, since a shorter device of the same W/L carries more.
    # The reference branch's cascode carries its fraction of the current at the cascode's VGS,
    # and the source bias is a fraction of the source's fingers.
    set spare [dict get $settings spare]
    set reference [dict get $settings amplifier reference]
    set mirror [dict get $devices mirror]
    dict set devices spare [sourb::transistor::copy $tables $settings $mirror $current $corner $spare]
    dict set devices reference [sourb::transistor::copy $tables $settings $mirror [dict get $flows reference] \
        $corner $spare]
    set cascode [dict get $devices cascode]
    dict set devices reference_cascode [sourb::transistor::copy $tables $settings $cascode \
        [dict get $flows reference_cascode] $corner 1]
    set source [dict get $devices source]
    dict set devices source_diode [sourb::transistor::scaled $tables $settings $source \
        [dict get $flows source_diode] $corner 1 [expr {[dict get $source fingers] * 2 / $multiple}]]

    # Bias the cascode gates from a diode that drops the cascode's VGS plus the mirror's
    # VDS, so that the mirror sits its margin above Vdsat
    set mirror [dict get $devices mirror]
    set vds [expr {[dict get $mirror vdsat] + [dict get $settings saturation]}]
    set role [role $settings diode]
    dict set devices diode [sourb::transistor::diode $tables $settings [dict get $role device] [dict get $flows diode] \
        [expr {[dict get $cascode vgs] + $vds}] [dict get $role vds] $corner [dict get $devices spare l]]
    return $devices
}

# Check each sized device's gm/ID at the sizing corner against the bounds of its role: the
# input pair in weak inversion, the mirrors and sources in strong inversion
proc sourb::amplifier::inversion {settings devices} {
    set failing {}
    dict for {name role} [dict get $settings devices] {
        if {![dict exists $devices $name]} {
            continue
        }
        set gmid [dict get $devices $name gm_id]
        if {[dict exists $role least] && $gmid < [dict get $role least]} {
            lappend failing [format "%s at gm/ID %.2f /V is under %g" $name $gmid [dict get $role least]]
        }
        if {[dict exists $role most] && $gmid > [dict get $role most]} {
            lappend failing [format "%s at gm/ID %.2f /V is over %g" $name $gmid [dict get $role most]]
        }
    }
    if {[llength $failing]} {
        error "the inversion levels fail: [join $failing {; }]"
    }
}

# Return the node voltages and device points of one corner: the core solved at the corner's
# temperature with its resistor and junction shifts, every device at its current
proc sourb::amplifier::corner {tables settings devices design corner} {
    set shifts [dict get $settings corners]
    set process [dict get $corner process]
    set res [dict get $corner res]
    foreach {key value} [list vbe $process res $res] {
        if {![dict exists $shifts $key $value]} {
            error "the sizing input states no $key shift for corner [dict get $corner name] ($value)"
        }
    }
    set design [sourb::size::shifted $design [dict get $shifts res $res] [dict get $shifts vbe $process]]
    set solution [sourb::core::solve $design [dict get $corner temp]]
    set flows [currents $settings [dict get $solution gate]]
    set name [dict get $corner name]

    # Read every device at its role's VDS, then again where it works until the VGS settle
    set roles {mirror spare reference cascode reference_cascode diode bias input source source_diode fold load}
    set vdd [dict get $corner vdd]
    set points {}
    foreach role $roles {
        dict set points $role [sourb::transistor::at $tables [dict get $devices $role] [dict get $flows $role] $name]
    }
    for {set round 0} {$round < 20} {incr round} {
        set drains [drains $solution $points $vdd]
        set moved 0.0
        foreach role $roles {
            set point [sourb::transistor::at $tables [dict get $devices $role] [dict get $flows $role] $name \
                [dict get $drains $role]]
            set moved [expr {max($moved, abs([dict get $point vgs] - [dict get $points $role vgs]))}]
            dict set points $role $point
        }
        if {$moved < 1e-6} {
            break
        }
    }
    if {$moved >= 1e-6} {
        error "the working VDS of the devices do not settle at corner $name"
    }
    set state [dict create solution $solution points $points design $design flows $flows \
        temp [dict get $corner temp] vdd $vdd drains [drains $solution $points $vdd]]
    dict set state margins [margin_set $state]
    return $state
}

# Return the VDS magnitude at which each device role works at one corner, from the core's
# node voltages and the VGS of the devices: the cascode at node A, the folded cascode and
# the load on the diode side, the bias unit as the tail
proc sourb::amplifier::drains {solution points vdd} {
    foreach role {cascode diode bias input source_diode fold load} {
        set vgs_$role [dict get $points $role vgs]
    }
    set va [dict get $solution va]
    set vds_mirror [expr {$vgs_diode - $vgs_cascode}]
    set vds_source [expr {$vgs_diode - $vgs_fold}]
    set tail [expr {$va - $vgs_input}]
    return [dict create mirror $vds_mirror spare $vds_mirror reference $vds_mirror \
        cascode [expr {$vdd - $vds_mirror - $va}] \
        reference_cascode [expr {$vdd - $vds_mirror - $vgs_bias}] \
        diode $vgs_diode bias $tail input [expr {$vdd - $vds_source - $tail}] \
        source $vds_source source_diode $vgs_source_diode \
        fold [expr {$vdd - $vds_source - $vgs_load}] load $vgs_load]
}

# Return the gds term of a cascoded mirror output at one corner, per volt: the mirror's
# gds/ID times the cascode's gds/gm, each where it works
proc sourb::amplifier::gds_term {state} {
    set points [dict get $state points]
    return [expr {[dict get $points mirror gds_id] * [dict get $points cascode gds_id] / [dict get $points cascode gm_id]}]
}

# Return the margins of VDS over the saturation voltage of every device at one corner, in V.
# The saturation voltage is the larger of the model's Vdsat and 4 kT/q, where a device in
# weak inversion saturates.
proc sourb::amplifier::margin_set {state} {
    set solution [dict get $state solution]
    set points [dict get $state points]
    set vdd [dict get $state vdd]
    set floor [expr {4 * $sourb::model::kq * ([dict get $state temp] + 273.15)}]
    foreach role {mirror cascode diode bias input source source_diode fold load} {
        set vgs_$role [dict get $points $role vgs]
        set sat_$role [expr {max([dict get $points $role vdsat], $floor)}]
    }
    set va [dict get $solution va]
    set vds_mirror [expr {$vgs_diode - $vgs_cascode}]
    set vds_source [expr {$vgs_diode - $vgs_fold}]
    set tail [expr {$va - $vgs_input}]
    set out [expr {$vdd - $vgs_mirror}]
    return [dict create \
        mirror [expr {$vds_mirror - $sat_mirror}] \
        cascode_a [expr {$vdd - $vds_mirror - $va - $sat_cascode}] \
        cascode_b [expr {$vdd - $vds_mirror - [dict get $solution vb] - $sat_cascode}] \
        cascode_out [expr {$vdd - $vds_mirror - [dict get $solution vref] - $sat_cascode}] \
        cascode_q3 [expr {$vdd - $vds_mirror - [dict get $solution v3] - $sat_cascode}] \
        cascode_bias [expr {$vdd - $vds_mirror - $vgs_bias - $sat_cascode}] \
        bias_sink [expr {$vdd - $vgs_diode - $sat_bias}] \
        source_sink [expr {$vdd - $vgs_source_diode - $sat_bias}] \
        tail [expr {$tail - $sat_bias}] \
        input [expr {$vdd - $vds_source - $tail - $sat_input}] \
        source [expr {$vds_source - $sat_source}] \
        fold_diode [expr {$vdd - $vds_source - $vgs_load - $sat_fold}] \
        fold_out [expr {$vdd - $vds_source - $out - $sat_fold}] \
        load_out [expr {$out - $sat_load}]]
}

# Find the least margin of a set {corner {name value ...} ...}, failing when any margin is
# below zero with every one that is
proc sourb::amplifier::worst {margins} {
    set worst {}
    set below {}
    dict for {corner set} $margins {
        dict for {name value} $set {
            if {![sourb::finite $value]} {
                error "margin $name at $corner '$value' is not a number"
            }
            if {$worst eq "" || $value < [lindex $worst 2]} {
                set worst [list $corner $name $value]
            }
            if {$value < 0} {
                lappend below [format "%s at %s %.1f mV" $name $corner [expr {1e3 * $value}]]
            }
        }
    }
    if {$worst eq ""} {
        error "no margin was computed"
    }
    if {[llength $below]} {
        error "VDS falls below the saturation voltage: [join $below {, }]"
    }
    return $worst
}

# Return the gate capacitance of a device in F, a share of Cox W L
proc sourb::amplifier::gate {settings device {share 0.6666666666666666}} {
    set cox [dict get $settings cox [dict get $device device]]
    return [expr {$share * [dict get $device w] * [dict get $device l] * 1e-12 * $cox}]
}

# Return the capacitance on the mirror gate node from the gates of the mirrors, F
proc sourb::amplifier::gate_capacitance {settings devices} {
    variable instances
    set total 0.0
    foreach role {mirror spare reference} {
        set total [expr {$total + [llength [dict get $instances $role]] * [gate $settings [dict get $devices $role]]}]
    }
    return $total
}

# Return the loop transfer at an angular frequency: the amplifier's transconductance into
# the gate capacitance, the mirror into nodes B and A, each loaded by an input gate, and the
# pole and zero of the amplifier's own mirror
proc sourb::amplifier::transfer {loop omega capacitance} {
    dict with loop {}
    set terms {}
    foreach resistance [list $node_b $node_a] load [list $node_capacitance [expr {$node_capacitance + $balance}]] {
        set a [expr {$omega * $resistance * $load}]
        lappend terms [expr {$resistance / (1 + $a * $a)}] [expr {-$resistance * $a / (1 + $a * $a)}]
    }
    lassign $terms real_b imag_b real_a imag_a
    set real [expr {$real_b - $real_a}]
    set imag [expr {$imag_b - $imag_a}]
    set ratio [expr {$omega / $pole}]
    set magnitude [expr {$gain * hypot($real, $imag) * hypot(1, $ratio / 2) / hypot(1, $ratio) / ($omega * $capacitance)}]
    set phase [expr {-90 + (atan2($imag, $real) + atan($ratio / 2) - atan($ratio)) * 180 / acos(-1)}]
    return [list $magnitude $phase]
}

# Return the small-signal loop of one corner
proc sourb::amplifier::loop {state settings devices} {
    variable weak_gate
    set solution [dict get $state solution]
    set points [dict get $state points]
    set flows [dict get $state flows]
    set design [dict get $state design]
    set celsius [dict get $state temp]
    set thermal [expr {$sourb::model::kq * ($celsius + 273.15)}]
    set r1a [sourb::core::ohms [dict get $design r1a] $celsius]
    set r1b [sourb::core::ohms [dict get $design r1b] $celsius]
    set r4a [sourb::core::ohms [dict get $design r4a] $celsius]
    set r4b [sourb::core::ohms [dict get $design r4b] $celsius]
    set ptat [expr {1.0 / [dict get $solution gp]}]
    set node_a [expr {1.0 / ([dict get $solution iq1] / $thermal + 1.0 / $r1a + 1.0 / $r4a)}]
    set node_b [expr {1.0 / (1.0 / ($ptat + $thermal / [dict get $solution iq2]) + 1.0 / $r1b + 1.0 / $r4b)}]
    if {$node_b <= $node_a} {
        error [format "node B (%.1f kOhm) is not above node A (%.1f kOhm), so the loop has no net negative feedback" \
            [expr {1e-3 * $node_b}] [expr {1e-3 * $node_a}]]
    }
    set gm_input [expr {[dict get $points input gm_id] * [dict get $flows input]}]
    set gm_mirror [expr {[dict get $points mirror gm_id] * [dict get $flows mirror]}]
    set gm_load [expr {[dict get $points load gm_id] * [dict get $flows load]}]
    set pole [expr {$gm_load / (2 * [gate $settings [dict get $devices load]])}]
    return [dict create gain [expr {$gm_input * $gm_mirror}] node_a $node_a node_b $node_b pole $pole \
        node_capacitance [gate $settings [dict get $devices input] $weak_gate] balance 0.0]
}

# Return the unity-gain frequency and phase margin of a loop with a gate capacitance
proc sourb::amplifier::margin {loop capacitance} {
    set pi [expr {acos(-1)}]
    set low [expr {2 * $pi * 1.0}]
    set high [expr {2 * $pi * 1e9}]
    if {[lindex [transfer $loop $low $capacitance] 0] < 1} {
        error "the loop gain is under 1 at 1 Hz"
    }
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [transfer $loop $middle $capacitance] 0] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set phase [lindex [transfer $loop $low $capacitance] 1]
    return [dict create unity [expr {$low / (2 * $pi)}] phase [expr {180 + $phase}]]
}

# Size the compensation capacitor from the mirror gate to VDD for the bandwidth that
# settling needs at the slowest corner, and return it with each corner's loop
proc sourb::amplifier::compensate {states settings devices} {
    set settle [dict get $settings settle]
    foreach key {time band margin} {
        if {![dict exists $settle $key]} {
            error "the settle entry of the sizing input has no $key"
        }
    }
    set pi [expr {acos(-1)}]
    set needed [expr {log(1.0 / [dict get $settle band]) / (2 * $pi * [dict get $settle time])}]
    set target [expr {$needed * [dict get $settle margin]}]
    set gates [gate_capacitance $settings $devices]

    # Balance node A's time constant to node B's with a capacitor from node A to VSS, so that
    # the input gates' load on both nodes leaves one pole instead of a difference that
    # cancels near the unity-gain frequency
    set loops {}
    set balance 0.0
    dict for {name state} $states {
        set loop [loop $state $settings $devices]
        dict set loops $name $loop
        set needed_balance [expr {[dict get $loop node_capacitance] * ([dict get $loop node_b] / [dict get $loop node_a] - 1)}]
        set balance [expr {max($balance, $needed_balance)}]
    }
    set least ""
    dict for {name loop} $loops {
        dict set loop balance $balance
        dict set loops $name $loop
        set total [lindex [transfer $loop [expr {2 * $pi * $target}] 1.0] 0]
        if {$least eq "" || $total < $least} {
            set least $total
        }
    }
    set capacitor [dict get $settings capacitor]
    set added [expr {max([dict get $capacitor minimum], $least - $gates)}]
    dict for {name loop} $loops {
        dict set loops $name [dict merge $loop [margin $loop [expr {$added + $gates}]]]
    }
    return [dict create capacitance $added gates $gates balance $balance needed $needed target $target loops $loops \
        area [expr {($added + $balance) / [dict get $capacitor density] * 1e12}]]
}

# Check every corner's loop: unity gain above the settling bandwidth and the estimated phase
# margin above its limit
proc sourb::amplifier::loop_check {loops needed margin} {
    set short {}
    dict for {name loop} $loops {
        if {[dict get $loop unity] < $needed} {
            lappend short [format "%s: unity gain %.1f kHz under the %.1f kHz that settling needs" $name \
                [expr {1e-3 * [dict get $loop unity]}] [expr {1e-3 * $needed}]]
        }
        if {[dict get $loop phase] < $margin} {
            lappend short [format "%s: phase margin %.1f degrees under %g" $name [dict get $loop phase] $margin]
        }
    }
    if {[llength $short]} {
        error "the loop fails: [join $short {; }]"
    }
}
