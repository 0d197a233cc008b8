# Trim rotation study

namespace eval sourb::study {}

# Return the PNP array of a schematic with a source in series with every emitter, which
# raises each VBE by shift x T / reference, and lowers each Q2 unit's VBE by (kT/q) ln ratio
# as N times the ratio would. Dummies keep their emitter on the base.
proc sourb::study::array {text shift reference ratio} {
    foreach {name value} [list shift $shift reference $reference ratio $ratio] {
        if {![sourb::finite $value] || ($name ne "shift" && $value <= 0)} {
            error "the rotation study's $name '$value' is not a positive number"
        }
    }
    set result {}
    set inside 0
    set counts {e1 0 e2 0 e3 0}
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^\.subckt\s+pnp_array\s} $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        }
        if {!$inside || [string index $line 0] in {* . ""} || [lindex $words 3] eq "vss"} {
            lappend result $line
            continue
        }
        lassign $words label collector base emitter model
        if {[llength $words] != 5 || ![string match -nocase x* $label] || ![dict exists $counts $emitter]} {
            error "line $number of the PNP array is no emitter of e1, e2 or e3 in the form 'xNAME C B E MODEL': '[string trim $line]'"
        }
        dict incr counts $emitter
        set temp "(temper + 273.15)"
        set value [format "%.10g * %s / %.10g" $shift $temp $reference]
        if {$emitter eq "e2"} {
            append value [format " - %.10g * %s" [expr {$sourb::model::kq * log($ratio)}] $temp]
        }
        set inner ${emitter}_[string tolower [string range $label 1 end]]
        lappend result [join [list $label $collector $base $inner $model]] "b[string range $label 1 end] $emitter $inner v = {$value}"
    }
    dict for {emitter count} $counts {
        if {!$count} {
            error "the PNP array has no device on emitter $emitter"
        }
    }
    return [join $result \n]\n
}

# Return the bench lines that set up the block: the tempco bench between its title and its
# control section, so that the study starts every operating point as the bench does
proc sourb::study::setup {bench} {
    set lines [split [string trimright $bench \n] \n]
    set stop [lsearch -exact $lines .control]
    if {$stop < 1 || [string index [lindex $lines 0] 0] ne "*"} {
        error "the tempco bench has no title line or no .control section"
    }
    return [lrange $lines 1 [expr {$stop - 1}]]
}

# Return the control lines that start the nets A and B of the tempco bench from one V(A),
# the other nets of the block from the bench's predicted start
proc sourb::study::start {va} {
    return [list [format "alterparam ns_a = %.4f" $va] [format "alterparam ns_b = %.4f" $va]]
}

# Return the deck that solves every trim code at the trim temperature {celsius V(A)}, as
# the tempco bench sets each code, with the bench's retry of a point outside the supply, and
# prints study_code_N
proc sourb::study::search_deck {title header cells setup bits point netlist} {
    lassign $point celsius start
    set lines [list "* $title" {*}$header {*}[lmap cell $cells {string trimright $cell \n}] {*}$setup]
    lappend lines ".control" "set noaskquit" {*}[start $start] "reset" \
        "set celsius = $celsius" "foreach code [join [sourb::size::range 0 [expr {(1 << $bits) - 1}]]]" \
        "  setplot const" {*}[lmap line [sourb::netlist::code $bits] {format "  %s" $line}] \
        {*}[sourb::netlist::solve [dict get $netlist reltol] [dict get $netlist retry]] \
        "  echo \"study_code_\$code = \$&value\"" "end" ".endc" ".end"
    return [join $lines \n]\n
}

# Return the deck that solves some codes at some temperatures {celsius V(A) ...}, each
# from its own starting V(A), and prints study_CODE_CELSIUS
proc sourb::study::point_deck {title header cells setup bits codes temps netlist} {
    set lines [list "* $title" {*}$header {*}[lmap cell $cells {string trimright $cell \n}] {*}$setup]
    lappend lines ".control" "set noaskquit"
    foreach code $codes {
        foreach {celsius start} $temps {
            for {set bit 0} {$bit < $bits} {incr bit} {
                lappend lines "alterparam trim$bit = [expr {($code >> $bit) & 1}]"
            }
            lappend lines {*}[start $start] "reset" "foreach celsius $celsius" \
                {*}[sourb::netlist::solve [dict get $netlist reltol] [dict get $netlist retry]] \
                "  echo \"study_${code}_$celsius = \$&value\"" "end"
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Return the code whose output lies nearest the nominal from {code value ...} of every code
# 0 to count - 1, the first of equal misses as the bench keeps it
proc sourb::study::choose {values count nominal} {
    set best ""
    for {set code 0} {$code < $count} {incr code} {
        if {![dict exists $values $code]} {
            error "trim code $code has no output"
        }
        set value [dict get $values $code]
        if {![sourb::finite $value]} {
            error "trim code $code has the output '$value', which is not a number"
        }
        set miss [expr {abs($value - $nominal)}]
        if {$best eq "" || $miss < $least} {
            set best $code
            set least $miss
        }
    }
    if {[dict size $values] != $count} {
        error "the search holds [dict size $values] outputs for $count trim codes"
    }
    return $best
}

# Return the TC at the hot temperature, (Vref(hot) - Vref(trim)) over the nominal and the
# span, in ppm/K
proc sourb::study::tc {trim hot nominal span} {
    foreach {name value} [list "output at the trim temperature" $trim "output at the hot temperature" $hot] {
        if {![sourb::finite $value]} {
            error "the $name '$value' is not a number"
        }
    }
    return [expr {($hot - $trim) / ($nominal * $span) * 1e6}]
}

# Return the first-order shift of the output at the trim temperature, A2 (shift + A1 (kT/q) ln ratio)
proc sourb::study::hand {a1 a2 shift reference ratio celsius} {
    set temp [expr {$celsius + 273.15}]
    return [expr {$a2 * ($shift * $temp / $reference + $a1 * $sourb::model::kq * $temp * log($ratio))}]
}

# Return the TC at the hot temperature of the clean curve rotated about 0 K by the
# difference of two outputs at the trim temperature, in ppm/K
proc sourb::study::rotated {clean_tc clean_trim trim nominal celsius} {
    return [expr {$clean_tc + ($trim - $clean_trim) / ($nominal * ($celsius + 273.15)) * 1e6}]
}

# Judge the study's figures: both blocks trimmed within the reach of the nominal, the
# deviated one within the TC limit at the hot temperature and on the clean curve rotated
# about 0 K, and its untrimmed shift near the hand figure
proc sourb::study::verdict {figures bounds} {
    sourb::need $bounds {tc reach hand rotation} "the study's bounds"
    set failing {}
    foreach key {clean_code deviated_code clean_trim clean_hot untrimmed_trim untrimmed_hot trimmed_trim trimmed_hot nominal span celsius hand} {
        if {![dict exists $figures $key] || ![sourb::finite [dict get $figures $key]]} {
            error "the study has no number for $key"
        }
    }
    dict with figures {}
    set clean_tc [tc $clean_trim $clean_hot $nominal $span]
    set result [dict create clean_tc $clean_tc untrimmed_tc [tc $untrimmed_trim $untrimmed_hot $nominal $span] \
        trimmed_tc [tc $trimmed_trim $trimmed_hot $nominal $span] \
        rotated_tc [rotated $clean_tc $clean_trim $trimmed_trim $nominal $celsius] \
        shift [expr {$untrimmed_trim - $clean_trim}]]

    # Hold both trims within the reach of the nominal
    foreach {block code value} [list clean $clean_code $clean_trim deviated $deviated_code $trimmed_trim] {
        set error [expr {abs($value - $nominal) / $nominal}]
        dict set result ${block}_error $error
        if {$error > [dict get $bounds reach]} {
            lappend failing [format "no trim code brings the %s block within %g%% of %g V (%.3f%% at code %d)" \
                $block [expr {100 * [dict get $bounds reach]}] $nominal [expr {100 * $error}] $code]
        }
    }

    # Hold the trimmed TC against the limit and against the rotated clean curve
    set limit [dict get $bounds tc]
    if {abs([dict get $result trimmed_tc]) > $limit} {
        lappend failing [format "the trimmed TC at the hot temperature is %.2f ppm/K, past %g ppm/K" \
            [dict get $result trimmed_tc] $limit]
    }
    set apart [expr {[dict get $result trimmed_tc] - [dict get $result rotated_tc]}]
    dict set result apart $apart
    if {abs($apart) > [dict get $bounds rotation]} {
        lappend failing [format "the trimmed TC at the hot temperature lies %.2f ppm/K from the clean curve rotated about 0 K, past %g ppm/K" \
            $apart [dict get $bounds rotation]]
    }

    # Compare the untrimmed shift with the hand figure
    set tolerance [dict get $bounds hand]
    if {abs([dict get $result shift] - $hand) > $tolerance * abs($hand)} {
        lappend failing [format "the untrimmed shift of %.3f mV lies more than %g%% from the hand figure of %.3f mV" \
            [expr {1e3 * [dict get $result shift]}] [expr {100 * $tolerance}] [expr {1e3 * $hand}]]
    }
    dict set result failing $failing
    return $result
}

# Run one deck per variant as a job list and return {variant figures}
proc sourb::study::batch {kit base name decks patterns} {
    set folders {}
    dict for {variant deck} $decks {
        sourb::spice::prepare [file join $base $name $variant] $deck [sourb::kit::init $kit]
        lappend folders [file join $name $variant]
    }
    sourb::spice::batch $base $folders $name
    set result {}
    dict for {variant deck} $decks {
        dict set result $variant [sourb::spice::figures [file join $base $name $variant] [dict get $patterns $variant]]
    }
    return $result
}

# Run the trim rotation study on the built schematic: the deviation of example 1 of section 4
# of the reference paper, one trim at 27 C, and the TC at 125 C against the limit
proc sourb::study::rotation {kit command} {
    set name [dict get $kit name]
    sourb::need $kit {study netlist} "kit $name"
    set settings [dict get $kit study rotation]
    sourb::need $settings {shift reference ratio trim hot corner hand rotation resistors} "the rotation study of kit $name"
    set build [file join $sourb::build $name]
    set hint "run bin/sourb netlist $name"
    set array [sourb::text [file join $build cells pnp_array.spice] "netlist (${hint})"]
    set block [sourb::text [file join $build cells bandgap.spice] "netlist (${hint})"]
    set bench [sourb::text [file join $build benches tempco.sp] "tempco bench (${hint})"]
    set size [sourb::netlist::sizing $kit]
    sourb::need $size {nominal counts nodes} "the sizing"
    set nominal [dict get $size nominal]
    set bits [dict get $size counts bits]
    set bounds [dict create tc [sourb::kit::spec_max $kit tc] reach [dict get $kit netlist reach] \
        hand [dict get $settings hand] rotation [dict get $settings rotation]]
    lassign [list [dict get $settings shift] [dict get $settings reference] [dict get $settings ratio] \
        [dict get $settings trim] [dict get $settings hot]] shift reference ratio trim hot
    set span [expr {$hot - $trim}]

    # Take V(A) of the sizing at the nearest tabled temperatures as the starting points, raised
    # in the deviated block by Q1's series source
    set nodes [dict get $size nodes]
    set starts {clean {} deviated {}}
    foreach celsius [list $trim $hot] {
        set index 0
        set nearest 0
        foreach tabled [dict get $nodes temps] {
            if {abs($tabled - $celsius) < abs([lindex [dict get $nodes temps] $nearest] - $celsius)} {
                set nearest $index
            }
            incr index
        }
        set va [lindex [dict get $nodes va] $nearest]
        dict lappend starts clean $celsius $va
        dict lappend starts deviated $celsius [expr {$va + $shift * ($celsius + 273.15) / $reference}]
    }

    # Write the deviated array beside the built one
    set corner [sourb::kit::named $kit [dict get $settings corner]]
    if {[dict get $settings resistors] ni {flat micro}} {
        error "the rotation study takes flat or micro resistors, not '[dict get $settings resistors]'"
    }
    if {[dict get $settings resistors] eq "micro"} {
        set header [sourb::bench::header $kit $corner [sourb::check::resistor_models $kit $corner]]
        set block [sourb::check::map $block]
    } else {
        set header [sourb::bench::header $kit $corner]
    }
    set setup [setup $bench]
    set deviated [array $array $shift $reference $ratio]
    set base [sourb::kit::build $name study rotation]
    set cells [dict create clean [list $array $block] deviated [list $deviated $block]]

    # Search every code at the trim temperature
    set decks {}
    set patterns {}
    dict for {variant list} $cells {
        dict set decks $variant [search_deck "SOURB trim rotation study of bandgap, $variant, every code at $trim C" \
            $header $list $setup $bits [lrange [dict get $starts $variant] 0 1] [dict get $kit netlist]]
        dict set patterns $variant study_code_*
    }
    set found [batch $kit $base search $decks $patterns]
    set codes {}
    dict for {variant values} $found {
        set list {}
        dict for {key value} $values {
            dict set list [string range $key 11 end] $value
        }
        dict set codes $variant [choose $list [expr {1 << $bits}] $nominal]
    }

    # Solve the clean block at its own code, and the deviated block at that code and at its own
    set clean [dict get $codes clean]
    set chosen [dict get $codes deviated]
    set wanted [dict create clean [list $clean] deviated [lsort -unique -integer [list $clean $chosen]]]
    set decks {}
    set patterns {}
    dict for {variant list} $cells {
        dict set decks $variant [point_deck "SOURB trim rotation study of bandgap, $variant, codes [join [dict get $wanted $variant] { and }] at $trim and $hot C" \
            $header $list $setup $bits [dict get $wanted $variant] [dict get $starts $variant] [dict get $kit netlist]]
        dict set patterns $variant [list study_*]
    }
    set points [batch $kit $base points $decks $patterns]
    set supply [dict get $corner vdd]
    dict for {variant values} $points {
        dict for {key value} $values {
            if {$value <= 0 || $value >= $supply} {
                error "the $variant block has no operating point inside the supply for $key ($value V)"
            }
        }
    }
    set resistors [dict get $settings resistors]
    if {![dict exists $size prediction $resistors a1]} {
        error "the sizing holds no A1 predicted with the $resistors resistors"
    }
    set a1 [dict get $size prediction $resistors a1]
    set a2 [expr {double([dict get $size counts rout]) / [dict get $size counts r1]}]
    set figures [dict create clean_code $clean deviated_code $chosen nominal $nominal span $span celsius $trim \
        clean_trim [dict get $points clean study_${clean}_$trim] clean_hot [dict get $points clean study_${clean}_$hot] \
        untrimmed_trim [dict get $points deviated study_${clean}_$trim] untrimmed_hot [dict get $points deviated study_${clean}_$hot] \
        trimmed_trim [dict get $points deviated study_${chosen}_$trim] trimmed_hot [dict get $points deviated study_${chosen}_$hot] \
        hand [hand $a1 $a2 $shift $reference $ratio $trim]]
    set result [verdict $figures $bounds]

    # Print the figures beside the paper's
    set format "%-20s %4s %13s %13s %9s  %s"
    set row [list {format label code trim hot tc paper} {
        format $format $label $code [format %.6f $trim] [format %.6f $hot] [format %.2f $tc] $paper
    }]
    set bottom [expr {(1 << $bits) - 1}]
    set report [list "command: $command" "runs: [file join build $name study rotation]" \
        [format "deviation: %g mV x T / %g K in series with every emitter, N x %g as -(kT/q) ln %g in series with every Q2 unit" \
            [expr {1e3 * $shift}] $reference $ratio $ratio] \
        [format "corner: %s with %s resistors, trim at %g C, TC at %g C = (Vref(%g C) - Vref(%g C)) / (%g V x %g K)" \
            [dict get $corner name] [dict get $settings resistors] $trim $hot $hot $trim $nominal $span] \
        [format $format block code "Vref($trim C)/V" "Vref($hot C)/V" TC/ppm/K "the paper, section 4"] \
        [apply $row $format "clean, trimmed" $clean [dict get $figures clean_trim] [dict get $figures clean_hot] \
            [dict get $result clean_tc] ""] \
        [apply $row $format "deviated, untrimmed" $clean [dict get $figures untrimmed_trim] [dict get $figures untrimmed_hot] \
            [dict get $result untrimmed_tc] "74 ppm/K untrimmed (example 1)"] \
        [apply $row $format "deviated, trimmed" $chosen [dict get $figures trimmed_trim] [dict get $figures trimmed_hot] \
            [dict get $result trimmed_tc] "7 ppm/K from 0.2% of A2 after calibration (example 3)"] \
        [format "deviation alone: %.2f ppm/K at %g C, untrimmed less clean" \
            [expr {[dict get $result untrimmed_tc] - [dict get $result clean_tc]}] $hot] \
        [format "rotation: the clean curve rotated about 0 K to the trimmed output at %g C reads %.2f ppm/K at %g C, and the trimmed block lies %+.2f ppm/K from it (bound %g ppm/K)" \
            $trim [dict get $result rotated_tc] $hot [dict get $result apart] [dict get $bounds rotation]] \
        [format "untrimmed shift at %g C: %.3f mV; the hand figure A2 (%g mV x T / %g K + A1 (kT/q) ln %g) = %.4f x %.3f mV = %.3f mV at A1 = %.3f, %+.1f%% (bound %g%%); A2 x 27.5 mV = %.3f mV at the paper's A = 15" \
            $trim [expr {1e3 * [dict get $result shift]}] [expr {1e3 * $shift}] $reference $ratio $a2 \
            [expr {1e3 * [dict get $figures hand] / $a2}] [expr {1e3 * [dict get $figures hand]}] $a1 \
            [expr {100 * ([dict get $result shift] / [dict get $figures hand] - 1)}] [expr {100 * [dict get $bounds hand]}] \
            [expr {27.5 * $a2}]]]
    if {$chosen in [list 0 $bottom]} {
        lappend report [format "note: the deviated block is trimmed at code %d, an end of the trim, %.3f%% from %g V" \
            $chosen [expr {100 * [dict get $result deviated_error]}] $nominal]
    }
    set report [join $report \n]
    if {[llength [dict get $result failing]]} {
        error "$report\nstudy: rotation fails: [join [dict get $result failing] {; }]"
    }
    return [format "%s\nstudy: rotation holds, trimmed TC at %g C %.2f ppm/K within %g ppm/K" $report $hot \
        [dict get $result trimmed_tc] [dict get $bounds tc]]
}
