# Device fit

package require math::linearalgebra

namespace eval sourb::fit {
    # Sweep grid in C, and the reference temperature of every fitted figure
    variable first -40
    variable last 125
    variable step 5
    variable reference 27.0

    # Limits of the junction fit
    variable eta_spread 0.3
    variable residue_limit 1e-3

    # Agreement with the model card, loose enough for the card's own simplifications
    # and tight enough to catch a factor of 2 or a swapped sign
    variable card_vg0 0.05
    variable card_eta 1.0
    variable card_tc 0.2

    # Agreement with the three-point hand calculation
    variable hand_vg0 0.02
    variable hand_eta 0.3

    # Limit of the corrected junction against every swept current and temperature, V
    variable correction_limit 1e-4

    # Currents, A, and temperatures, C, at which the report prints the correction
    variable shown_currents {3e-8 1e-7 3e-7 1e-6 3e-6 1e-5}
    variable shown_celsius {-40 27 125}
}

# Read the lines of a file that each hold a count of numbers, skipping blank and # lines
proc sourb::fit::numbers {file what count} {
    set text [sourb::text $file $what]
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set finite 0
        foreach word $words {
            incr finite [sourb::finite $word]
        }
        if {[llength $words] != $count || $finite != $count} {
            set kinds {2 "a pair of numbers" 3 "three numbers"}
            set kind [expr {[dict exists $kinds $count] ? [dict get $kinds $count] : "$count numbers"}]
            error "$file:$number: '$line' is not $kind"
        }
        lappend rows $words
    }
    return $rows
}

# Read a table of `celsius value` lines
proc sourb::fit::read_table {file} {
    return [numbers $file table 2]
}

# Check that a table holds exactly one finite value at every step of the sweep
proc sourb::fit::check_grid {table what} {
    variable first
    variable last
    variable step
    set expected [expr {($last - $first) / $step + 1}]
    if {[llength $table] != $expected} {
        error "$what holds [llength $table] points, not the $expected from $first to $last C in $step C steps"
    }
    set index 0
    foreach point $table {
        lassign $point celsius value
        foreach text [list $celsius $value] {
            if {![sourb::finite $text]} {
                error "$what holds '$text', which is not a finite number"
            }
        }
        set wanted [expr {$first + $index * $step}]
        if {abs($celsius - $wanted) > 1e-6} {
            error "$what has $celsius C where $wanted C belongs"
        }
        incr index
    }
}

# Solve a linear least-squares problem and return the coefficients and the largest residue
proc sourb::fit::solve {rows values} {
    set coefficients [math::linearalgebra::leastSquaresSVD $rows $values]
    set residue 0.0
    foreach row $rows value $values {
        set model [math::linearalgebra::dotproduct $row $coefficients]
        set residue [expr {max($residue, abs($value - $model))}]
    }
    return [list $coefficients $residue]
}

# Return the row of VBE(T) = Vg0 (1 - T/Tr) + VBE(Tr) T/Tr - (eta - m) (kT/q) ln(T/Tr)
proc sourb::fit::basis {celsius kq} {
    variable reference
    set tr [sourb::model::kelvin $reference]
    set temp [sourb::model::kelvin $celsius]
    return [list [expr {1 - $temp / $tr}] [expr {$temp / $tr}] [expr {-$kq * $temp * log($temp / $tr)}]]
}

# Fit Vg0, VBE(Tr) and eta to a VBE(T) table taken at a current in T^m
proc sourb::fit::junction {table m {kq ""}} {
    check_grid $table "VBE sweep at m = $m"
    if {$kq eq ""} {
        set kq $sourb::model::kq
    }
    set rows {}
    set values {}
    foreach point $table {
        lassign $point celsius vbe
        lappend rows [basis $celsius $kq]
        lappend values $vbe
    }
    lassign [solve $rows $values] coefficients residue
    lassign $coefficients vg0 vbe_tr excess
    return [dict create m $m vg0 $vg0 eta [expr {$excess + $m}] vbe_tr $vbe_tr residue $residue]
}

# Return the reasons why a pair of junction fits fails, or an empty list
proc sourb::fit::judge {fits} {
    variable eta_spread
    variable residue_limit
    set reasons {}
    foreach fit $fits {
        foreach name {m vg0 eta residue} {
            if {![dict exists $fit $name] || ![sourb::finite [dict get $fit $name]]} {
                error "fit figure '$name' is missing or not a number in {$fit}"
            }
        }
        if {[dict get $fit residue] > $residue_limit} {
            lappend reasons [format "largest residue at m = %s is %.3f mV, over %.3f mV" \
                [dict get $fit m] [expr {1e3 * [dict get $fit residue]}] [expr {1e3 * $residue_limit}]]
        }
    }
    set etas [lmap fit $fits {dict get $fit eta}]
    if {[llength $etas] < 2} {
        error "two junction fits are needed to compare eta, got [llength $etas]"
    }
    set spread [expr {[tcl::mathfunc::max {*}$etas] - [tcl::mathfunc::min {*}$etas]}]
    if {$spread > $eta_spread} {
        lappend reasons [format "eta differs by %.3f between the sweeps, over %.2f" $spread $eta_spread]
    }
    return $reasons
}

# Return the reasons why a fit disagrees with the energy gap and IS exponent of the card
proc sourb::fit::card {fit card} {
    variable card_vg0
    variable card_eta
    set reasons {}
    foreach {name key limit} [list vg0 eg $card_vg0 eta xti $card_eta] {
        if {![dict exists $card $key] || ![sourb::finite [dict get $card $key]]} {
            error "model card value '$key' is missing or not a number"
        }
        set difference [expr {[dict get $fit $name] - [dict get $card $key]}]
        if {abs($difference) > $limit} {
            lappend reasons [format "%s %.4f at m = %s is %.4f from the card's %s %s, over %.2f" \
                $name [dict get $fit $name] [dict get $fit m] $difference $key [dict get $card $key] $limit]
        }
    }
    return $reasons
}

# Fit R(T) = R27 (1 + tc1 dT + tc2 dT^2) to a resistance table
proc sourb::fit::resistor {table what} {
    variable reference
    check_grid $table $what
    set rows {}
    set values {}
    foreach point $table {
        lassign $point celsius resistance
        if {$resistance <= 0} {
            error "$what has resistance $resistance at $celsius C"
        }
        set delta [expr {$celsius - $reference}]
        lappend rows [list 1.0 $delta [expr {$delta * $delta}]]
        lappend values $resistance
    }
    lassign [solve $rows $values] coefficients residue
    lassign $coefficients r27 slope bend
    return [dict create r27 $r27 tc1 [expr {$slope / $r27}] tc2 [expr {$bend / $r27}] \
        residue [expr {$residue / $r27}]]
}

# Return the reasons why a resistor's tc1 and tc2 disagree with its card
proc sourb::fit::card_tc {fit card} {
    variable card_tc
    set reasons {}
    foreach {name scale unit} {tc1 1e6 ppm/K tc2 1e6 ppm/K^2} {
        if {![dict exists $card $name]} {
            error "resistor card value '$name' is missing"
        }
        set expected [dict get $card $name]
        if {![sourb::finite $expected] || $expected == 0} {
            error "resistor card $name '$expected' is not a non-zero number"
        }
        set ratio [expr {[dict get $fit $name] / $expected}]
        if {abs($ratio - 1) > $card_tc} {
            lappend reasons [format "%s %.4g %s is %.3f times the card's %.4g %s" $name \
                [expr {$scale * [dict get $fit $name]}] $unit $ratio [expr {$scale * $expected}] $unit]
        }
    }
    return $reasons
}

# Return the lines that load a kit's models, with $PDK_ROOT expanded
proc sourb::fit::lines {kit key} {
    return [lmap line [dict get $kit fit $key] {sourb::kit::path $line}]
}

# Return the control block that prints every point of a dc temp sweep of one expression
proc sourb::fit::printout {expression} {
    return [join [list \
        ".control" \
        "set numdgt=10" \
        "dc temp $sourb::fit::first $sourb::fit::last $sourb::fit::step" \
        "let value = $expression" \
        "let index = 0" \
        "while index < length(value)" \
        "  set point = \$&index" \
        "  let celsius_\$point = \"temp-sweep\"\[index\]" \
        "  let value_\$point = value\[index\]" \
        "  print celsius_\$point value_\$point" \
        "  let index = index + 1" \
        "end" \
        "quit" \
        ".endc"] \n]
}

# Return the .options line of a kit's junction decks, whose tolerances ngspice's defaults
# leave too loose for the junction fit
proc sourb::fit::options {kit} {
    if {![dict exists $kit fit options]} {
        error "the fit section of kit [dict get $kit name] has no options line for its junction decks"
    }
    set line [dict get $kit fit options]
    if {![regexp -nocase {^\.options\s} $line]} {
        error "the junction options of kit [dict get $kit name] '$line' are not an .options line"
    }
    return $line
}

# Return the deck of one junction sweep at a current in T^m, the kit's fit current unless
# another is given
proc sourb::fit::junction_deck {kit m {current ""}} {
    variable reference
    if {$current eq ""} {
        set current [dict get $kit fit current]
    }
    set lines [list "* SOURB junction sweep, [dict get $kit name], m = $m, $current A at $reference C"]
    lappend lines {*}[sourb::kit::models $kit [sourb::kit::named $kit tt]]
    lappend lines [options $kit]
    lappend lines ".param i0 = $current" ".param m = $m"
    lappend lines "* the current is injected into node e and scales as T^m about $reference C"
    lappend lines "bm 0 e i = {i0} * pow((temper + 273.15) / [sourb::model::kelvin $reference], {m})"
    lappend lines [dict get $kit fit junction]
    lappend lines [printout "v(e)"] ".end"
    return [join $lines \n]\n
}

# Return the kit's junction line as unit number index, with its name and node e numbered
proc sourb::fit::unit {kit index} {
    set words [regexp -all -inline {\S+} [dict get $kit fit junction]]
    if {"e" ni [lrange $words 1 end]} {
        error "the junction line of kit [dict get $kit name] '[join $words]' has no node e"
    }
    set result [list [lindex $words 0]$index]
    foreach word [lrange $words 1 end] {
        lappend result [expr {$word eq "e" ? "e$index" : $word}]
    }
    return [join $result " "]
}

# Return the deck of a junction pair: two units wired as the kit's junction line (base and
# collector at 0 on SKY130), each fed its own emitter current, in an operating point at a
# Celsius temperature
proc sourb::fit::pair_deck {kit i1 i2 celsius} {
    foreach {name value} [list i1 $i1 i2 $i2 celsius $celsius] {
        if {![sourb::finite $value]} {
            error "pair $name '$value' is not a number"
        }
    }
    if {$i1 <= 0 || $i2 <= 0} {
        error "pair currents $i1 A and $i2 A are not both positive"
    }
    set lines [list "* SOURB junction pair, [dict get $kit name], $i1 A and $i2 A at $celsius C"]
    lappend lines {*}[sourb::kit::models $kit [sourb::kit::named $kit tt]]
    lappend lines [options $kit] ".temp $celsius"
    lappend lines "* each current is injected into the node e of its unit"
    lappend lines "i1 0 e1 dc $i1" "i2 0 e2 dc $i2" [unit $kit 1] [unit $kit 2]
    lappend lines ".control" "set numdgt=10" "op" "let pair_vbe1 = v(e1)" "let pair_vbe2 = v(e2)" \
        "let pair_difference = v(e1) - v(e2)" "print pair_vbe1 pair_vbe2 pair_difference" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Run the pair deck and return VBE1 - VBE2 in V
proc sourb::fit::pair {kit folder i1 i2 celsius} {
    set values [sourb::spice::run $folder [pair_deck $kit $i1 $i2 $celsius] {pair_*} [sourb::kit::init $kit]]
    return [dict get $values pair_difference]
}

# Return the deck of one resistor sweep at a width in um, in the resistor model set
# that the sizing uses, or with flat set in the models that signoff loads, at the kit's
# fit length unless a length is given
proc sourb::fit::resistor_deck {kit width {flat 0} {length ""}} {
    if {$length eq ""} {
        set length [dict get $kit fit length]
    }
    if {$flat} {
        set lines [list "* SOURB resistor sweep in the models that signoff loads, [dict get $kit name], w = $width um"]
        lappend lines {*}[sourb::kit::models $kit [sourb::kit::named $kit tt]]
        set instance [dict get $kit fit flat]
    } else {
        set lines [list "* SOURB resistor sweep, [dict get $kit name], w = $width um"]
        lappend lines {*}[lines $kit resistor_models]
        set instance [dict get $kit fit resistor]
    }
    lappend lines "vr a 0 dc 0.1"
    lappend lines [string map [list @w@ $width @l@ $length] $instance]
    lappend lines [printout "-0.1 / i(vr)"] ".end"
    return [join $lines \n]\n
}

# Return the tc1, tc2 and tnom expressions of the .model card that a kit subcircuit states
proc sourb::fit::stated_card {file subcircuit model} {
    set text [sourb::text $file "resistor model file"]
    if {![regexp -line -indices "^\\.subckt\\s+$subcircuit\\s" $text start]} {
        error "$file has no subcircuit $subcircuit"
    }
    set body [string range $text [lindex $start 0] end]
    if {![regexp -line -indices {^\.ends} $body stop]} {
        error "subcircuit $subcircuit of $file has no .ends"
    }
    set body [string range $body 0 [lindex $stop 0]]
    if {![regexp -line "^\\.model\\s+$model\\s+r\\s+(.*)\$" $body -> card]} {
        error "subcircuit $subcircuit of $file has no .model $model r"
    }
    set terms [dict create]
    foreach name {tc1 tc2 tnom} {
        if {![regexp "$name\\s*=\\s*(\\{\[^\}\]*\\}|\\S+)" $card -> value]} {
            error "the .model $model card in $file states no $name"
        }
        dict set terms $name [string trim $value "{}"]
    }
    return $terms
}

# Return the deck that evaluates the stated tc1, tc2 and tnom with the kit's own parameters
proc sourb::fit::stated_deck {kit terms} {
    set lines [list "* SOURB resistor coefficients stated by the continuous model, [dict get $kit name]"]
    lappend lines {*}[sourb::kit::models $kit [sourb::kit::named $kit tt]]
    foreach name {tc1 tc2 tnom} {
        lappend lines "v$name $name 0 dc {[dict get $terms $name]}"
        lappend lines "r$name $name 0 1meg"
    }
    lappend lines ".control" "set numdgt=10" "op"
    foreach name {tc1 tc2 tnom} {
        lappend lines "let stated_$name = v($name)" "print stated_$name"
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Move tc1 and tc2 stated about tnom to the reference temperature
proc sourb::fit::move_tc {tc1 tc2 tnom} {
    variable reference
    set delta [expr {$reference - $tnom}]
    set scale [expr {1 + $tc1 * $delta + $tc2 * $delta * $delta}]
    return [dict create tc1 [expr {($tc1 + 2 * $tc2 * $delta) / $scale}] tc2 [expr {$tc2 / $scale}]]
}

# Run a sweep deck and return its table of celsius and value
proc sourb::fit::sweep {kit folder deck} {
    set values [sourb::spice::run $folder $deck {celsius_* value_*} [sourb::kit::init $kit]]
    return [tabulate $values $folder]
}

# Return the table of celsius and value of the figures that a sweep printed
proc sourb::fit::tabulate {values folder} {
    set table {}
    set count [llength [dict keys $values celsius_*]]
    for {set point 0} {$point < $count} {incr point} {
        foreach name [list celsius_$point value_$point] {
            if {![dict exists $values $name]} {
                error "ngspice printed no $name in $folder"
            }
        }
        lappend table [list [dict get $values celsius_$point] [dict get $values value_$point]]
    }
    return $table
}

# Solve the junction model through three points of a sweep by Cramer's rule, as a hand
# calculation that shares no solver with the least-squares fit
proc sourb::fit::three_points {table m {kq ""} {points {-40 40 120}}} {
    if {$kq eq ""} {
        set kq $sourb::model::kq
    }
    set rows {}
    set values {}
    foreach celsius $points {
        set found [lsearch -exact -real -index 0 $table $celsius]
        if {$found < 0} {
            error "the sweep at m = $m has no point at $celsius C"
        }
        lappend rows [basis $celsius $kq]
        lappend values [lindex $table $found 1]
    }
    set det [determinant $rows]
    set solution {}
    foreach column {0 1 2} {
        set replaced [lmap row $rows value $values {lreplace $row $column $column $value}]
        lappend solution [expr {[determinant $replaced] / $det}]
    }
    lassign $solution vg0 vbe_tr excess
    return [dict create m $m vg0 $vg0 eta [expr {$excess + $m}] vbe_tr $vbe_tr]
}

proc sourb::fit::determinant {rows} {
    lassign $rows first second third
    lassign $first a b c
    lassign $second d e f
    lassign $third g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

# Return the reasons why the fit and the three-point calculation disagree
proc sourb::fit::hand {fit hand} {
    variable hand_vg0
    variable hand_eta
    set reasons {}
    foreach {name limit} [list vg0 $hand_vg0 eta $hand_eta] {
        set difference [expr {[dict get $fit $name] - [dict get $hand $name]}]
        if {abs($difference) > $limit} {
            lappend reasons [format "%s %.4f at m = %s is %.4f from the three-point value %.4f, over %.2f" \
                $name [dict get $fit $name] [dict get $fit m] $difference [dict get $hand $name] $limit]
        }
    }
    return $reasons
}

# Return the currents of a table {first last per_decade}: first to last in A, per_decade
# points a decade, an even number of steps so that every other current from first to last
# is a knot, each current to 6 digits
proc sourb::fit::currents {spec} {
    if {[llength $spec] != 3} {
        error "current table '$spec' is not {first last per_decade}"
    }
    lassign $spec first last per
    foreach {name value} [list first $first last $last per_decade $per] {
        if {![sourb::finite $value] || $value <= 0} {
            error "current table $name '$value' is not a positive number"
        }
    }
    if {![string is integer -strict $per] || $per < 2} {
        error "current table per_decade '$per' is not a whole number of 2 or more"
    }
    if {$last <= $first} {
        error "current table ends at $last A, not above its first current $first A"
    }
    set steps [expr {log10(double($last) / $first) * $per}]
    set count [expr {round($steps)}]
    if {abs($steps - $count) > 1e-6} {
        error "current table from $first A to $last A is not a whole number of steps at $per a decade"
    }
    if {$count % 2} {
        error "current table from $first A to $last A has $count steps at $per a decade, not an even number, so that its last current is no knot"
    }
    set currents {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend currents [format %.6g [expr {$first * pow(10.0, double($index) / $per)}]]
    }
    return $currents
}

# Read a file of `current celsius value` lines into a list of {current table}, one a current
# in the order of the file
proc sourb::fit::read_sweeps {file} {
    set sweeps [dict create]
    foreach row [numbers $file "current sweeps" 3] {
        lassign $row current celsius value
        dict lappend sweeps $current [list $celsius $value]
    }
    set result {}
    dict for {current table} $sweeps {
        lappend result [list $current $table]
    }
    return $result
}

# Return the tables of a list of {current table} in the order of a list of currents, failing
# on a current that is missing, repeated or not in the list and on a table off the grid
proc sourb::fit::order {sweeps currents} {
    set tables {}
    set used {}
    foreach current $currents {
        set found {}
        set index 0
        foreach sweep $sweeps {
            set at [lindex $sweep 0]
            if {[llength $sweep] != 2 || ![sourb::finite $at] || $at <= 0} {
                error "current sweep '[string range $sweep 0 40]' is not a positive current and its table"
            }
            if {abs($at - $current) <= 1e-6 * $current} {
                lappend found [lindex $sweep 1]
                lappend used $index
            }
            incr index
        }
        if {![llength $found]} {
            error "the current sweeps have no sweep at $current A"
        }
        if {[llength $found] > 1} {
            error "the current sweeps hold [llength $found] sweeps at $current A"
        }
        check_grid [lindex $found 0] "VBE sweep at $current A"
        lappend tables [lindex $found 0]
    }
    set index 0
    foreach sweep $sweeps {
        if {$index ni $used} {
            error "the current sweep at [lindex $sweep 0] A is not at a current of the table"
        }
        incr index
    }
    return $tables
}

# Fit dV = VBE - the junction at one current as c0 + c1 u + c2 u^2 + c3 u^3 in u = T - Tr,
# and return the coefficients and the largest residue
proc sourb::fit::cubic {table junction current} {
    set tr [dict get $junction tr]
    set rows {}
    set values {}
    foreach point $table {
        lassign $point celsius vbe
        set temp [sourb::model::kelvin $celsius]

        # Fit in u/100 K to keep the columns alike, and scale back
        set w [expr {($temp - $tr) / 100.0}]
        lappend rows [list 1.0 $w [expr {$w * $w}] [expr {$w * $w * $w}]]
        lappend values [expr {$vbe - [sourb::core::vbe $junction $current $temp]}]
    }
    lassign [solve $rows $values] scaled residue
    set coefficients [lmap c $scaled power {0 1 2 3} {expr {$c / pow(100.0, $power)}}]
    return [list $coefficients $residue]
}

# Return the second derivatives of the natural cubic spline through points xs, ys
proc sourb::fit::spline {xs ys} {
    set count [llength $xs]
    if {$count < 2 || [llength $ys] != $count} {
        error "a spline needs two or more points with one value each, got [llength $xs] and [llength $ys]"
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $xs $i] <= [lindex $xs $i-1]} {
            error "spline points are not increasing at x = [lindex $xs $i]"
        }
    }
    if {$count == 2} {
        return {0.0 0.0}
    }

    # Solve the tridiagonal system of the inner points by elimination, ends at zero
    set primes {}
    set rights {}
    for {set i 1} {$i < $count - 1} {incr i} {
        set h0 [expr {[lindex $xs $i] - [lindex $xs $i-1]}]
        set h1 [expr {[lindex $xs $i+1] - [lindex $xs $i]}]
        set right [expr {6.0 * (([lindex $ys $i+1] - [lindex $ys $i]) / $h1 - ([lindex $ys $i] - [lindex $ys $i-1]) / $h0)}]
        set diagonal [expr {2.0 * ($h0 + $h1)}]
        if {$i > 1} {
            set diagonal [expr {$diagonal - $h0 * [lindex $primes end]}]
            set right [expr {$right - $h0 * [lindex $rights end]}]
        }
        lappend primes [expr {$h1 / $diagonal}]
        lappend rights [expr {$right / $diagonal}]
    }
    set second [list 0.0]
    for {set i [expr {[llength $rights] - 1}]} {$i >= 0} {incr i -1} {
        set second [linsert $second 0 [expr {[lindex $rights $i] - [lindex $primes $i] * [lindex $second 0]}]]
    }
    return [linsert $second 0 0.0]
}

# Return the point {current celsius misfit} of the largest misfit, the first of equals
proc sourb::fit::worst {points} {
    if {![llength $points]} {
        error "no misfit points to pick the worst of"
    }
    set worst [lindex $points 0]
    foreach point [lrange $points 1 end] {
        if {abs([lindex $point 2]) > abs([lindex $worst 2])} {
            set worst $point
        }
    }
    return $worst
}

# Fit the correction table of an analytic junction (sourb::core::junction without one) to
# sweeps {current table} at the currents of a table {first last per_decade}. dV = VBE minus
# the junction is a cubic in T - Tr at every current. Every other current, from the first to
# the last, is a knot x = ln(I/i0), and each of the four coefficients is a natural cubic
# spline in x through the knots. The corrected junction is then held against every swept
# current, the held-out ones included.
proc sourb::fit::table {sweeps spec junction} {
    set currents [currents $spec]
    set tables [order $sweeps $currents]
    set i0 [dict get $junction i0]
    set tr [dict get $junction tr]
    set knots {}
    set rows {}
    set knot_currents {}
    set cubic 0.0
    set index 0
    foreach current $currents table $tables {
        lassign [cubic $table $junction $current] row residue
        set cubic [expr {max($cubic, $residue)}]
        if {$index % 2 == 0} {
            lappend knots [expr {log($current / $i0)}]
            lappend rows $row
            lappend knot_currents $current
        }
        incr index
    }
    set columns [lmap j {0 1 2 3} {spline $knots [lmap row $rows {lindex $row $j}]}]
    set second {}
    for {set k 0} {$k < [llength $knots]} {incr k} {
        lappend second [lmap column $columns {lindex $column $k}]
    }
    set correction [dict create i0 $i0 tr $tr \
        base [dict create vg0 [dict get $junction vg0] eta [dict get $junction eta] vbe_tr [dict get $junction vbe_tr]] \
        range [lrange $spec 0 1] per_decade [lindex $spec 2] currents $knot_currents knots $knots \
        coefficients $rows second $second cubic $cubic]

    # Hold the corrected junction against every swept point
    set corrected [sourb::core::junction [dict get $junction vg0] [dict get $junction eta] \
        [dict get $junction vbe_tr] $i0 $tr $correction]
    set points {}
    set held {}
    set index 0
    foreach current $currents table $tables {
        foreach point $table {
            lassign $point celsius vbe
            set misfit [expr {[sourb::core::vbe $corrected $current [sourb::model::kelvin $celsius]] - $vbe}]
            lappend points [list $current $celsius $misfit]
            if {$index % 2} {
                lappend held [list $current $celsius $misfit]
            }
        }
        incr index
    }
    set worst [worst $points]
    set worst_held [worst $held]
    dict set correction residue [expr {abs([lindex $worst 2])}]
    dict set correction held_out [expr {abs([lindex $worst_held 2])}]
    dict set correction worst $worst
    dict set correction worst_held_out $worst_held
    return $correction
}

# Return the reasons why a correction table fails its limit, or an empty list
proc sourb::fit::judge_table {correction} {
    variable correction_limit
    sourb::need $correction {residue worst} "the correction table"
    set residue [dict get $correction residue]
    if {![sourb::finite $residue]} {
        error "the correction table's residue '$residue' is not a number"
    }
    if {$residue > $correction_limit} {
        lassign [dict get $correction worst] current celsius misfit
        return [list [format "the corrected junction misses ngspice by %.4f mV at %g A and %g C, over %.3f mV" \
            [expr {1e3 * $residue}] $current $celsius [expr {1e3 * $correction_limit}]]]
    }
    return {}
}

# Return the correction table of a fit file's contents, to pass to sourb::core::junction,
# or an empty string when the fit has none
proc sourb::fit::correction {fit} {
    if {![dict exists $fit correction]} {
        return ""
    }
    set correction [dict get $fit correction]
    sourb::need $correction {i0 tr base range knots coefficients second residue held_out} "the correction of the fit file"
    return $correction
}

# Sweep the junction at every current of a list, one deck a current, as one job list, and
# return the list of {current table}
proc sourb::fit::current_sweeps {kit folder currents} {
    set init [sourb::kit::init $kit]
    set names {}
    foreach current $currents {
        set name [format current_%02d [llength $names]]
        sourb::spice::prepare [file join $folder $name] [junction_deck $kit 0 $current] $init
        lappend names $name
    }
    sourb::spice::batch $folder $names currents
    return [lmap current $currents name $names {
        set run [file join $folder $name]
        list $current [tabulate [sourb::spice::figures $run {celsius_* value_*}] $run]
    }]
}

# Return the report lines of a correction table: its residues, dV at a few currents and,
# when the kit names a pair of currents, the pair difference of the model beside ngspice
proc sourb::fit::table_report {kit folder junction correction} {
    variable correction_limit
    variable shown_currents
    variable shown_celsius
    lassign [dict get $correction range] first last
    set count [llength [dict get $correction currents]]
    set lines [list [format "current table: %s to %s A, %s a decade; %d knots (every other current), %d held out, each a cubic in T - Tr within %.3f uV" \
        $first $last [dict get $correction per_decade] $count [expr {$count - 1}] [expr {1e6 * [dict get $correction cubic]}]]]
    foreach {label key worst} {"every swept current" residue worst "held-out currents" held_out worst_held_out} {
        lassign [dict get $correction $worst] current celsius
        lappend lines [format "corrected junction against ngspice, %s: largest misfit %.4f mV at %g A and %g C (limit %.3f mV)" \
            $label [expr {1e3 * [dict get $correction $key]}] $current $celsius [expr {1e3 * $correction_limit}]]
    }
    set corrected [sourb::core::junction [dict get $junction vg0] [dict get $junction eta] [dict get $junction vbe_tr] \
        [dict get $junction i0] [dict get $junction tr] $correction]
    set spline [dict get $corrected spline]
    lappend lines [format "%-12s %s" "dV/mV" [join [lmap celsius $shown_celsius {format %9s "$celsius C"}] ""]]
    foreach current $shown_currents {
        set x [expr {log($current / [dict get $junction i0])}]
        lappend lines [format "%-12s %s" "[format %g [expr {1e9 * $current}]] nA" [join [lmap celsius $shown_celsius {
            format %9.4f [expr {1e3 * [sourb::core::shift $spline $x [expr {[sourb::model::kelvin $celsius] - [dict get $junction tr]}]]}]
        }] ""]]
    }
    if {[dict exists $kit fit pair]} {
        lassign [dict get $kit fit pair] i1 i2
        set kq $sourb::model::kq
        lappend lines [format "pair VBE1 - VBE2 at %g nA and %g nA, mV: model, ngspice operating point, (kT/q) ln(I1/I2), (kT/q) ln 8" \
            [expr {1e9 * $i1}] [expr {1e9 * $i2}]]
        foreach celsius $shown_celsius {
            set temp [sourb::model::kelvin $celsius]
            set model [sourb::core::pair $corrected $i1 $i2 $temp]
            set spice [pair $kit [file join $folder pair_$celsius] $i1 $i2 $celsius]
            lappend lines [format "  %4s C %10.4f %10.4f %10.4f %10.4f" $celsius [expr {1e3 * $model}] [expr {1e3 * $spice}] \
                [expr {1e3 * $kq * $temp * log(double($i1) / $i2)}] [expr {1e3 * $kq * $temp * log(8.0)}]]
        }
    }
    return $lines
}

# Return the kit's version as the kit's own files state it
proc sourb::fit::version {kit} {
    lassign [dict get $kit fit version] kind file
    set file [sourb::kit::path $file]
    set text [sourb::text $file "kit version file"]
    switch -- $kind {
        nodeinfo {
            package require json
            set info [json::json2dict $text]
            foreach key {{node} {build open_pdks} {reference sky130_fd_pr}} {
                if {![dict exists $info {*}$key]} {
                    error "$file has no [join $key .]"
                }
            }
            return "[dict get $info node], open_pdks [dict get $info build open_pdks],\
                sky130_fd_pr [string range [dict get $info reference sky130_fd_pr] 0 11]"
        }
        changelog {
            if {![regexp -line {^## \[([^\]]+)\](?: - (\S+))?} $text -> release date]} {
                error "$file has no release heading"
            }
            return [string trim "[dict get $kit pdk], changelog heading \[$release\] $date"]
        }
        default {
            error "kit version kind '$kind' is not nodeinfo or changelog"
        }
    }
}

# Sweep the junction and the resistors, fit them, write build/KIT/fit.tcl and return the report
proc sourb::fit::run {kit line} {
    set name [dict get $kit name]
    set folder [sourb::kit::build $name fit]
    set version [version $kit]
    set card [dict get $kit fit card]
    set report [list "kit: $version" "command: $line"]
    set failing {}

    # Fit the junction at both current exponents
    lappend report [format "%-4s %9s %7s %10s %10s %7s %9s %11s" m Vg0/V eta VBE(27C)/V residue/mV "3pt Vg0" "3pt eta" "card check"]
    set fits {}
    foreach m {0 1} {
        set table [sweep $kit [file join $folder junction_m$m] [junction_deck $kit $m]]
        set fit [junction $table $m]
        set three [three_points $table $m]
        set reasons [hand $fit $three]
        set against [card $fit $card]
        if {[dict exists $kit fit card_note]} {
            set verdict "compared only"
        } elseif {[llength $against]} {
            set verdict disagrees
            lappend reasons {*}$against
        } else {
            set verdict agrees
        }
        lappend failing {*}$reasons
        lappend fits $fit
        dict with fit {
            lappend report [format "%-4s %9.4f %7.3f %10.4f %10.3f %7.4f %9.3f %11s" \
                $m $vg0 $eta $vbe_tr [expr {1e3 * $residue}] [dict get $three vg0] [dict get $three eta] $verdict]
        }
    }
    lappend failing {*}[judge $fits]
    lappend report "card: eg [dict get $card eg] V, xti [dict get $card xti]"
    if {[dict exists $kit fit card_note]} {
        lappend report "card compared only: [dict get $kit fit card_note]"
    }

    # Keep the mean of the two junction fits for sizing
    set vg0 [expr {([dict get [lindex $fits 0] vg0] + [dict get [lindex $fits 1] vg0]) / 2}]
    set eta [expr {([dict get [lindex $fits 0] eta] + [dict get [lindex $fits 1] eta]) / 2}]
    set junction [sourb::core::junction $vg0 $eta [dict get [lindex $fits 0] vbe_tr] [dict get $kit fit current] \
        [sourb::model::kelvin $sourb::fit::reference]]

    # Correct the junction over the kit's current table, when it has one
    set correction {}
    if {[dict exists $kit fit currents]} {
        set spec [dict get $kit fit currents]
        set sweeps [current_sweeps $kit $folder [currents $spec]]
        set correction [table $sweeps $spec $junction]
        lappend failing {*}[judge_table $correction]
        lappend report {*}[table_report $kit $folder $junction $correction]
    }

    # Fit tc1 and tc2 of each resistor width about 27 C
    set length [dict get $kit fit length]
    set resistor_card [dict get $kit fit resistor_card]
    lappend report [format "%-8s %12s %12s %12s  %s" w/um R27/kOhm tc1/ppm/K tc2/ppm/K^2 \
        [format "card tc1 %.0f, tc2 %.3f" [expr {1e6 * [dict get $resistor_card tc1]}] [expr {1e6 * [dict get $resistor_card tc2]}]]]
    set resistors {}
    foreach width [dict get $kit fit widths] {
        set what "resistor sweep at w = $width um"
        set table [sweep $kit [file join $folder resistor_w$width] [resistor_deck $kit $width]]
        set fit [resistor $table $what]
        set reasons [card_tc $fit $resistor_card]
        lappend failing {*}[lmap reason $reasons {string cat "w = $width um: " $reason}]
        dict set resistors $width [dict merge $fit [list length $length]]
        lappend report [format "%-8s %12.3f %12.1f %12.3f  %s" $width [expr {1e-3 * [dict get $fit r27]}] \
            [expr {1e6 * [dict get $fit tc1]}] [expr {1e6 * [dict get $fit tc2]}] \
            [expr {[llength $reasons] ? "disagrees" : "agrees"}]]
    }

    # Fit the same widths in the models that signoff loads, which ngspice keeps flat
    set flat {}
    if {[dict exists $kit fit flat]} {
        lappend report "resistors in the models that signoff loads:"
        foreach width [dict get $kit fit widths] {
            set what "resistor sweep at w = $width um in the models that signoff loads"
            set table [sweep $kit [file join $folder flat_w$width] [resistor_deck $kit $width 1]]
            set fit [resistor $table $what]
            dict set flat $width [dict merge $fit [list length $length]]
            lappend report [format "%-8s %12.3f %12.1f %12.3f" $width [expr {1e-3 * [dict get $fit r27]}] \
                [expr {1e6 * [dict get $fit tc1]}] [expr {1e6 * [dict get $fit tc2]}]]
        }
    }

    # Sweep the resistor units that the sizing counts, in both sets
    set units {}
    if {[dict exists $kit fit units]} {
        lappend report "resistor units (micro-binned, then the models that signoff loads):"
        foreach unit [dict get $kit fit units] {
            lassign $unit width length
            set entry {}
            foreach {set flag} {micro 0 flat 1} {
                if {$flag && ![dict exists $kit fit flat]} {
                    continue
                }
                set what "resistor unit $width x $length um ($set)"
                set table [sweep $kit [file join $folder unit_${set}_w${width}_l$length] \
                    [resistor_deck $kit $width $flag $length]]
                dict set entry $set [resistor $table $what]
            }
            dict set units [list $width $length] $entry
            lappend report [format "%-8s %-6s %s" $width $length [join [lmap set [dict keys $entry] {
                set fit [dict get $entry $set]
                format "%s %.4f kOhm %.1f ppm/K %.3f ppm/K^2" $set [expr {1e-3 * [dict get $fit r27]}] \
                    [expr {1e6 * [dict get $fit tc1]}] [expr {1e6 * [dict get $fit tc2]}]
            }] ", "]]
        }
    }

    # Evaluate the coefficients that the continuous model states and ngspice does not apply
    set stated {}
    if {[dict exists $kit fit stated]} {
        set source [dict get $kit fit stated]
        set terms [stated_card [sourb::kit::path [dict get $source file]] [dict get $source subcircuit] [dict get $source model]]
        set values [sourb::spice::run [file join $folder stated] [stated_deck $kit $terms] {stated_*} [sourb::kit::init $kit]]
        lassign [lmap term {tc1 tc2 tnom} {dict get $values stated_$term}] tc1 tc2 tnom
        set stated [dict merge [dict create tnom $tnom tc1_tnom $tc1 tc2_tnom $tc2] [move_tc $tc1 $tc2 $tnom]]
        lappend report [format "stated by the continuous model, not applied by ngspice: tc1 %.1f ppm/K, tc2 %.3f ppm/K^2 about %s C (%.1f and %.3f about %g C)" \
            [expr {1e6 * [dict get $stated tc1]}] [expr {1e6 * [dict get $stated tc2]}] $sourb::fit::reference \
            [expr {1e6 * $tc1}] [expr {1e6 * $tc2}] $tnom]
    }

    lappend report [format "sizing: Vg0 %.4f V, eta %.3f (mean of m = 0 and m = 1)" $vg0 $eta]
    set report [join $report \n]
    if {[llength $failing]} {
        error "$report\nfit fails: [join $failing {; }]"
    }

    set lines [list "# Generated by `$line` (lib/sourb/fit.tcl); do not edit" \
        "# kit: $version" \
        [list dict set fit kit $name] [list dict set fit version $version] \
        [list dict set fit reference $sourb::fit::reference] \
        [list dict set fit vg0 $vg0] [list dict set fit eta $eta]]
    foreach fit $fits {
        lappend lines [list dict set fit junction m[dict get $fit m] $fit]
    }
    dict for {width fit} $resistors {
        lappend lines [list dict set fit resistors $width $fit]
    }
    dict for {width fit} $flat {
        lappend lines [list dict set fit flat $width $fit]
    }
    dict for {unit entry} $units {
        lappend lines [list dict set fit units $unit $entry]
    }
    if {[dict size $stated]} {
        lappend lines [list dict set fit stated $stated]
    }
    if {[dict size $correction]} {
        lappend lines [list dict set fit correction $correction]
    }
    set output [file join [sourb::kit::build $name] fit.tcl]
    sourb::write $output [join $lines \n]\n
    return "$report\nfit: [file join build $name fit.tcl]"
}
