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
}

# Read a table of `celsius value` lines, skipping blank and # lines
proc sourb::fit::read_table {file} {
    set text [sourb::text $file table]
    set table {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 2 || ![sourb::finite [lindex $line 0]]
                || ![sourb::finite [lindex $line 1]]} {
            error "$file:$number: '$line' is not a pair of numbers"
        }
        lappend table $line
    }
    return $table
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

# Return the deck of one junction sweep at a current in T^m
proc sourb::fit::junction_deck {kit m} {
    variable reference
    set lines [list "* SOURB junction sweep, [dict get $kit name], m = $m"]
    lappend lines {*}[sourb::kit::models $kit [sourb::kit::named $kit tt]]
    lappend lines ".param i0 = [dict get $kit fit current]" ".param m = $m"
    lappend lines "* the current is injected into node e and scales as T^m about $reference C"
    lappend lines "bm 0 e i = {i0} * pow((temper + 273.15) / [sourb::model::kelvin $reference], {m})"
    lappend lines [dict get $kit fit junction]
    lappend lines [printout "v(e)"] ".end"
    return [join $lines \n]\n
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

    # Keep the mean of the two junction fits for sizing
    set vg0 [expr {([dict get [lindex $fits 0] vg0] + [dict get [lindex $fits 1] vg0]) / 2}]
    set eta [expr {([dict get [lindex $fits 0] eta] + [dict get [lindex $fits 1] eta]) / 2}]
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
    set output [file join [sourb::kit::build $name] fit.tcl]
    sourb::write $output [join $lines \n]\n
    return "$report\nfit: [file join build $name fit.tcl]"
}
