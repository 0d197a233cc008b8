# Core branch equations

namespace eval sourb::core {
    # Reference temperature of the sizing, K
    variable tr 300.15

    # Step of the numerical temperature derivative, K
    variable dt 0.5

    # Prediction grid, C
    variable grid {-40 125 5}
}

# Return the junction of a fit: VBE(I, T) = a - b T + eta kq (T - Tr - T ln(T/Tr)) + kq T ln(I/i0)
proc sourb::core::junction {vg0 eta vbe_tr current {tr 300.15}} {
    foreach {name value} [list vg0 $vg0 eta $eta vbe_tr $vbe_tr current $current] {
        if {![sourb::finite $value]} {
            error "junction value $name '$value' is not a number"
        }
    }
    if {$current <= 0} {
        error "junction fit current $current A is not positive"
    }
    set kq $sourb::model::kq
    set a [expr {$vg0 + $eta * $kq * $tr}]
    set b [expr {($a - $vbe_tr) / $tr}]
    return [dict create a $a b $b eta $eta kq $kq tr $tr i0 $current vg0 $vg0 vbe_tr $vbe_tr]
}

# Return VBE of one junction unit at an emitter current and an absolute temperature
proc sourb::core::vbe {junction current temp} {
    dict with junction {}
    if {$current <= 0} {
        error "junction current $current A at $temp K is not positive"
    }
    return [expr {$a - $b * $temp + $eta * $kq * ($temp - $tr - $temp * log($temp / $tr)) \
        + $kq * $temp * log($current / $i0)}]
}

# Return a resistor {r27 tc1 tc2} at a Celsius temperature
proc sourb::core::ohms {resistor celsius} {
    lassign $resistor r27 tc1 tc2
    set delta [expr {$celsius - 27.0}]
    return [expr {$r27 * (1 + $tc1 * $delta + $tc2 * $delta * $delta)}]
}

# Return a design with its defaults filled in: no mismatch, no gds term, no VBE shift
proc sourb::core::complete {design} {
    set defaults {lambda 0.0 vos 0.0 e21 0.0 e31 0.0 e41 0.0 shift 0.0 scale 1.0}
    set design [dict merge $defaults $design]
    foreach key {n junction r1a r1b r4a r4b rout ptat} {
        if {![dict exists $design $key]} {
            error "design has no $key"
        }
    }
    set n [dict get $design n]
    if {![sourb::finite $n] || $n <= 1} {
        error "emitter ratio N = $n is not a number above 1"
    }
    return $design
}

# Solve the branch equations at a Celsius temperature and return the node voltages and
# currents. V(B) = V(A) + vos, and each mirror output is I_g (1 + e) (1 - lambda V_D).
# The PTAT conductance is the sum of its parallel members times scale.
proc sourb::core::solve {design celsius} {
    dict with design {}
    set temp [expr {$celsius + 273.15}]
    set thermal [expr {[dict get $junction kq] * $temp}]
    set ga [expr {1.0 / [ohms $r1a $celsius]}]
    set gb [expr {1.0 / [ohms $r1b $celsius]}]
    set g4a [expr {$r4a eq "open" ? 0.0 : 1.0 / [ohms $r4a $celsius]}]
    set g4b [expr {$r4b eq "open" ? 0.0 : 1.0 / [ohms $r4b $celsius]}]
    set gp 0.0
    foreach member $ptat {
        set gp [expr {$gp + 1.0 / [ohms $member $celsius]}]
    }
    set gp [expr {$gp * $scale}]
    if {$gp <= 0} {
        error "PTAT conductance $gp S is not positive"
    }

    # Walk the secant on the Q1 current, starting from the exact PTAT value
    set x0 [expr {$thermal * log($n) * $gp}]
    set x1 [expr {$x0 * 1.001}]
    set r0 [residual $design $celsius $temp $x0 $ga $gb $g4a $g4b $gp]
    set r1 [residual $design $celsius $temp $x1 $ga $gb $g4a $g4b $gp]
    for {set step 0} {$step < 60} {incr step} {
        if {[dict get $r1 residual] == [dict get $r0 residual]} {
            break
        }
        set x2 [expr {$x1 - [dict get $r1 residual] * ($x1 - $x0) / ([dict get $r1 residual] - [dict get $r0 residual])}]
        if {$x2 <= 0} {
            set x2 [expr {$x1 / 2}]
        }
        set x0 $x1
        set r0 $r1
        set x1 $x2
        set r1 [residual $design $celsius $temp $x1 $ga $gb $g4a $g4b $gp]
        if {abs($x1 - $x0) <= 1e-13 * $x1} {
            break
        }
    }
    if {abs([dict get $r1 residual]) > 1e-12 * [dict get $r1 ia]} {
        error "the branch equations do not converge at $celsius C"
    }
    return $r1
}

# Return the node voltages and currents for one Q1 current, with the mismatch of the
# mirror between nodes A and B as the residual
proc sourb::core::residual {design celsius temp iq1 ga gb g4a g4b gp} {
    dict with design {}
    set va [vbe $junction $iq1 $temp]
    set va [expr {$va + $shift}]
    set vb [expr {$va + $vos}]

    # Solve Q2's current through the PTAT conductance by Newton steps
    set thermal [expr {[dict get $junction kq] * $temp}]
    set iq2 $iq1
    for {set step 0} {$step < 60} {incr step} {
        set v2 [expr {[vbe $junction [expr {$iq2 / $n}] $temp] + $shift}]
        set h [expr {$iq2 - ($vb - $v2) * $gp}]
        set next [expr {$iq2 - $h / (1 + $gp * $thermal / $iq2)}]
        if {$next <= 0} {
            set next [expr {$iq2 / 2}]
        }
        set done [expr {abs($next - $iq2) <= 1e-15 * $iq2}]
        set iq2 $next
        if {$done} {
            break
        }
    }

    # Find Q3's VBE, biased by a mirror copy less both R4 currents, by damped Newton steps
    set v3 $va
    set load [expr {$g4a + $g4b}]
    for {set step 0} {$step < 200} {incr step} {
        set ia [expr {$va * $ga + $iq1 + ($va - $v3) * $g4a}]
        set gate [expr {$ia / (1 - $lambda * $va)}]
        set iq3 [expr {$gate * (1 + $e41) * (1 - $lambda * $v3) + ($va - $v3) * $g4a + ($vb - $v3) * $g4b}]
        if {$iq3 <= 0} {
            error "Q3 carries no current at $celsius C"
        }
        set f [expr {$v3 - [vbe $junction $iq3 $temp] - $shift}]
        set slope [expr {1 + $thermal / $iq3 * ($load + $g4a / (1 - $lambda * $va) * (1 + $e41) * (1 - $lambda * $v3) \
            + $gate * (1 + $e41) * $lambda)}]
        set move [expr {$f / $slope}]
        while {1} {
            set next [expr {$v3 - $move}]
            set trial [expr {($ia + ($v3 - $next) * $g4a) / (1 - $lambda * $va) * (1 + $e41) * (1 - $lambda * $next) \
                + ($va - $next) * $g4a + ($vb - $next) * $g4b}]
            if {$trial > 0} {
                break
            }
            set move [expr {$move / 2}]
        }
        set v3 $next
        if {abs($move) <= 1e-14} {
            break
        }
    }
    set ia [expr {$va * $ga + $iq1 + ($va - $v3) * $g4a}]
    set ib [expr {$vb * $gb + $iq2 + ($vb - $v3) * $g4b}]
    set gate [expr {$ia / (1 - $lambda * $va)}]
    set residual [expr {$ib - $gate * (1 + $e21) * (1 - $lambda * $vb)}]

    # Drive the output resistor from the third mirror output
    set rout_t [ohms $rout $celsius]
    set drive [expr {$gate * (1 + $e31) * $rout_t}]
    set vref [expr {$drive / (1 + $lambda * $drive)}]
    set iout [expr {$vref / $rout_t}]
    return [dict create residual $residual va $va vb $vb v3 $v3 iq1 $iq1 iq2 $iq2 iq3 $iq3 \
        ia $ia ib $ib gate $gate iout $iout vref $vref r1i [expr {$ia / $ga}] gp $gp]
}

# Return one figure of the solution at a Celsius temperature
proc sourb::core::value {design celsius {figure vref}} {
    return [dict get [solve $design $celsius] $figure]
}

# Return the slope of a figure at 27 C, V/K or A/K
proc sourb::core::slope {design {figure vref}} {
    variable dt
    set above [value $design [expr {27.0 + $dt}] $figure]
    set below [value $design [expr {27.0 - $dt}] $figure]
    return [expr {($above - $below) / (2 * $dt)}]
}

# Return the tangent intercept at 0 K of a figure, from its value and slope at 27 C
proc sourb::core::intercept {design {figure vref}} {
    variable tr
    return [expr {[value $design 27.0 $figure] - $tr * [slope $design $figure]}]
}

# Return the exponent d ln I / d ln T at 27 C of a current
proc sourb::core::exponent {design figure} {
    variable tr
    return [expr {$tr * [slope $design $figure] / [value $design 27.0 $figure]}]
}

# Return the predicted curve {celsius vref} over the grid
proc sourb::core::curve {design {figure vref}} {
    variable grid
    lassign $grid first last step
    set curve {}
    for {set celsius $first} {$celsius <= $last} {incr celsius $step} {
        lappend curve [list $celsius [value $design $celsius $figure]]
    }
    return $curve
}

# Find the PTAT scale at which a function of the design is zero, by the secant method
proc sourb::core::search {design function {what "the PTAT scale"}} {
    set s0 [dict get $design scale]
    set s1 [expr {$s0 * 1.01}]
    dict set design scale $s0
    set f0 [{*}$function $design]
    dict set design scale $s1
    set f1 [{*}$function $design]
    for {set step 0} {$step < 60} {incr step} {
        if {$f1 == $f0} {
            break
        }
        set s2 [expr {$s1 - $f1 * ($s1 - $s0) / ($f1 - $f0)}]
        if {$s2 <= 0} {
            set s2 [expr {$s1 / 2}]
        }
        set s0 $s1
        set f0 $f1
        set s1 $s2
        dict set design scale $s1
        set f1 [{*}$function $design]
        if {abs($s1 - $s0) <= 1e-11 * $s1} {
            return $design
        }
    }
    error "$what does not converge"
}

# Return the design with its PTAT conductance scaled for zero slope of Vref at 27 C
proc sourb::core::level {design} {
    return [search [complete $design] {sourb::core::slope} "the PTAT gain for zero slope at 27 C"]
}

# Return the design with its PTAT conductance scaled so that Vref is nominal at 27 C,
# an exact trim of A1
proc sourb::core::trim {design nominal} {
    return [search [complete $design] [list apply {{nominal design} {
        expr {[sourb::core::value $design 27.0] - $nominal}
    }} $nominal] "the exact trim to $nominal V at 27 C"]
}

# Return the PTAT conductance of a design at 27 C, scale included
proc sourb::core::conductance {design} {
    set gp 0.0
    foreach member [dict get $design ptat] {
        set gp [expr {$gp + 1.0 / [lindex $member 0]}]
    }
    return [expr {$gp * [dict get $design scale]}]
}

# Return A1 = R1 / R_PTAT at 27 C
proc sourb::core::a1 {design} {
    return [expr {[lindex [dict get $design r1a] 0] * [conductance $design]}]
}

# Return the box TC in ppm/K of the difference between two designs' curves
proc sourb::core::difference {design other nominal} {
    set curve {}
    foreach point [curve $design] twin [curve $other] {
        lappend curve [list [lindex $point 0] [expr {[lindex $point 1] - [lindex $twin 1]}]]
    }
    return [sourb::model::box $curve $nominal]
}
