# Core branch equations

namespace eval sourb::core {
    # Reference temperature of the sizing, K
    variable tr 300.15

    # Step of the numerical temperature derivative, K
    variable dt 0.5

    # Prediction grid, C
    variable grid {-40 125 5}

    # Keys of a junction correction table that the junction reads
    variable correction_keys {i0 tr base knots coefficients second}

    # Splines made so far, and the cubics in x of the last spline at the last temperature
    variable splines 0
    variable collapsed {none 0.0 {}}
}

# Return the junction of a fit: VBE(I, T) = a - b T + eta kq (T - Tr - T ln(T/Tr)) + kq T ln(I/i0),
# plus dV(x, T) of a correction table when one is given (see sourb::fit::table), which must
# have been fitted against the same Vg0, eta, VBE(Tr), i0 and Tr. The key terms holds what
# vbe reads, in one list so that vbe reads it in one step.
proc sourb::core::junction {vg0 eta vbe_tr current {tr 300.15} {correction {}}} {
    foreach {name value} [list vg0 $vg0 eta $eta vbe_tr $vbe_tr current $current tr $tr] {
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
    set junction [dict create a $a b $b eta $eta kq $kq tr $tr i0 $current vg0 $vg0 vbe_tr $vbe_tr]
    set spline {}
    if {$correction ne ""} {
        set spline [spline $correction [list vg0 $vg0 eta $eta vbe_tr $vbe_tr i0 $current tr $tr]]
        dict set junction spline $spline
    }
    dict set junction terms [list $a $b $eta $kq $tr $current $spline]
    return $junction
}

# Check a correction table against the analytic junction it corrects and return its spline
# in the form that shift reads: the knots, and for each of the regions that they bound (below
# the first, between two, above the last) the x it starts from and, for each coefficient
# c0 to c3, the cubic A + B d + C d^2 + D d^3 in the distance d from there, a straight line
# beyond the ends since the natural spline has no bend there
proc sourb::core::spline {correction analytic} {
    variable correction_keys
    if {[catch {dict size $correction}]} {
        error "junction correction is not a dictionary"
    }
    foreach key $correction_keys {
        if {![dict exists $correction $key]} {
            error "junction correction has no $key"
        }
    }
    set base [dict get $correction base]
    if {[catch {dict size $base}]} {
        error "junction correction base '$base' is not a dictionary"
    }
    set base [dict merge $base [dict filter $correction key i0 tr]]
    dict for {name value} $analytic {
        if {![dict exists $base $name] || ![sourb::finite [dict get $base $name]]} {
            error "junction correction states no $name of the junction it corrects"
        }
        set stated [dict get $base $name]
        if {abs($stated - $value) > 1e-9 * abs($value)} {
            error "junction correction was fitted against $name $stated, not $value"
        }
    }
    set knots [dict get $correction knots]
    set coefficients [dict get $correction coefficients]
    set second [dict get $correction second]
    set count [llength $knots]
    if {$count < 2} {
        error "junction correction has $count knots, fewer than 2"
    }
    if {[llength $coefficients] != $count || [llength $second] != $count} {
        error "junction correction has [llength $coefficients] coefficient rows and [llength $second] second-derivative rows for $count knots"
    }
    set previous ""
    foreach x $knots row $coefficients bend $second {
        if {[llength $row] != 4 || [llength $bend] != 4} {
            error "junction correction row {$row} {$bend} at x = $x does not hold four coefficients and four second derivatives"
        }
        foreach value [list $x {*}$row {*}$bend] {
            if {![sourb::finite $value]} {
                error "junction correction holds '$value', which is not a finite number"
            }
        }
        if {$previous ne "" && $x <= $previous} {
            error "junction correction knots are not increasing at x = $x"
        }
        set previous $x
    }

    # Between two knots
    set anchors [list [lindex $knots 0]]
    set polynomials {}
    set slopes {}
    for {set k 0} {$k < $count - 1} {incr k} {
        set xa [lindex $knots $k]
        set h [expr {[lindex $knots $k+1] - $xa}]
        set polynomial {}
        set ends {}
        foreach j {0 1 2 3} {
            set ya [lindex $coefficients $k $j]
            set yb [lindex $coefficients $k+1 $j]
            set ma [lindex $second $k $j]
            set mb [lindex $second $k+1 $j]
            lappend polynomial $ya [expr {($yb - $ya) / $h - $h * (2 * $ma + $mb) / 6}] [expr {$ma / 2.0}] [expr {($mb - $ma) / (6 * $h)}]
            lappend ends [expr {($yb - $ya) / $h - $h * (2 * $ma + $mb) / 6}] [expr {($yb - $ya) / $h + $h * ($ma + 2 * $mb) / 6}]
        }
        lappend anchors $xa
        lappend polynomials $polynomial
        lappend slopes $ends
    }
    lappend anchors [lindex $knots end]

    # Straight lines below the first and above the last knot, with the spline's end slopes
    set low {}
    set high {}
    foreach j {0 1 2 3} {
        lappend low [lindex $coefficients 0 $j] [lindex $slopes 0 [expr {2 * $j}]] 0.0 0.0
        lappend high [lindex $coefficients end $j] [lindex $slopes end [expr {2 * $j + 1}]] 0.0 0.0
    }
    # Name the spline by process and count, so that no spline read back from a file can
    # take the cubics kept for another
    variable splines
    return [list [pid].[incr splines] $knots $anchors [list $low {*}$polynomials $high]]
}

# Return dV at x = ln(I/i0) and u = T - Tr of a spline from sourb::core::spline: find by
# bisection the region of x, then evaluate the cubic in x that c0 + c1 u + c2 u^2 + c3 u^3
# gives there. The cubics of the last spline and u are kept, since a solver calls this
# many times at one temperature.
proc sourb::core::shift {spline x u} {
    variable collapsed
    lassign $spline id knots anchors
    if {$id ne [lindex $collapsed 0] || $u != [lindex $collapsed 1]} {
        set cubics [lmap polynomial [lindex $spline 3] {
            lassign $polynomial a0 b0 c0 d0 a1 b1 c1 d1 a2 b2 c2 d2 a3 b3 c3 d3
            list [expr {$a0 + $u * ($a1 + $u * ($a2 + $u * $a3))}] [expr {$b0 + $u * ($b1 + $u * ($b2 + $u * $b3))}] \
                [expr {$c0 + $u * ($c1 + $u * ($c2 + $u * $c3))}] [expr {$d0 + $u * ($d1 + $u * ($d2 + $u * $d3))}]
        }]
        set collapsed [list $id $u $cubics]
    }
    set lo 0
    set hi [llength $knots]
    while {$lo < $hi} {
        set mid [expr {($lo + $hi) >> 1}]
        if {$x < [lindex $knots $mid]} {
            set hi $mid
        } else {
            set lo [expr {$mid + 1}]
        }
    }
    set d [expr {$x - [lindex $anchors $lo]}]
    lassign [lindex $collapsed 2 $lo] a b c e
    return [expr {$a + $d * ($b + $d * ($c + $d * $e))}]
}

# Return VBE of one junction unit at an emitter current and an absolute temperature
proc sourb::core::vbe {junction current temp} {
    lassign [dict get $junction terms] a b eta kq tr i0 spline
    if {$current <= 0} {
        error "junction current $current A at $temp K is not positive"
    }
    set x [expr {log($current / $i0)}]
    set value [expr {$a - $b * $temp + $eta * $kq * ($temp - $tr - $temp * log($temp / $tr)) + $kq * $temp * $x}]
    if {[llength $spline]} {
        return [expr {$value + [shift $spline $x [expr {$temp - $tr}]]}]
    }
    return $value
}

# Return VBE1 - VBE2 of two junction units at two emitter currents and an absolute temperature
proc sourb::core::pair {junction i1 i2 temp} {
    return [expr {[vbe $junction $i1 $temp] - [vbe $junction $i2 $temp]}]
}

# Return a resistor {r27 tc1 tc2} at a Celsius temperature
proc sourb::core::ohms {resistor celsius} {
    lassign $resistor r27 tc1 tc2
    set delta [expr {$celsius - 27.0}]
    return [expr {$r27 * (1 + $tc1 * $delta + $tc2 * $delta * $delta)}]
}

# Return the VBE offset of one PNP of a design at an absolute temperature. A design's key pnp
# holds, per device q1, q2 (the group) or q3, the coefficients {a b c d} of
# kq T (a + b ln(T/tnom) + c (T - Tr) + d (T - Tr)^2), with tnom in kelvin beside them.
proc sourb::core::offset {design device temp} {
    variable tr
    set pnp [dict get $design pnp]
    if {![dict exists $pnp $device]} {
        return 0.0
    }
    lassign [dict get $pnp $device] a b c d
    set delta [expr {$temp - $tr}]
    return [expr {[dict get $design junction kq] * $temp * ($a + $b * log($temp / [dict get $pnp tnom])
        + $c * $delta + $d * $delta * $delta)}]
}

# Return a design with its defaults filled in: no mismatch, no gds term, no VBE shift
proc sourb::core::complete {design} {
    set defaults {lambda 0.0 vos 0.0 e21 0.0 e31 0.0 e41 0.0 shift 0.0 scale 1.0 pnp {tnom 303.15}}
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

    # With a correction table the pair differs from (kT/q) ln N and moves a little with the
    # current, so start from the fixed point of I = G_PTAT (VBE(I) - VBE(I/N))
    if {[llength [lindex [dict get $junction terms] 6]]} {
        for {set step 0} {$step < 20} {incr step} {
            set next [expr {[pair $junction $x0 [expr {$x0 / $n}] $temp] * $gp}]
            set done [expr {abs($next - $x0) <= 1e-14 * $next}]
            set x0 $next
            if {$done} {
                break
            }
        }
    }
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
    set va [expr {$va + $shift + [offset $design q1 $temp]}]
    set shift2 [expr {$shift + [offset $design q2 $temp]}]
    set shift3 [expr {$shift + [offset $design q3 $temp]}]
    set vb [expr {$va + $vos}]

    # Solve Q2's current through the PTAT conductance by Newton steps
    set thermal [expr {[dict get $junction kq] * $temp}]
    set iq2 $iq1
    for {set step 0} {$step < 60} {incr step} {
        set v2 [expr {[vbe $junction [expr {$iq2 / $n}] $temp] + $shift2}]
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
        set f [expr {$v3 - [vbe $junction $iq3 $temp] - $shift3}]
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
