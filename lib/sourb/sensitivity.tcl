# Mismatch sensitivity runs

namespace eval sourb::sensitivity {
    # Temperatures of the deck, the trim temperature in the middle
    variable temps {-40 27 125}

    # Kinds of move
    variable kinds {gate width series emitter}
}

# Return the printed name of Vref at one code and temperature, m for a minus sign
proc sourb::sensitivity::key {code celsius} {
    return vref_${code}_[string map {- m} $celsius]
}

# Check a move and return its value
proc sourb::sensitivity::value {move} {
    variable kinds
    sourb::need $move {kind instances value} "the move"
    set kind [dict get $move kind]
    if {$kind ni $kinds} {
        error "move kind '$kind' is not one of [join $kinds {, }]"
    }
    if {![llength [dict get $move instances]]} {
        error "the $kind move names no instance"
    }
    if {$kind in {series emitter}} {
        sourb::need $move {terminal} "the $kind move"
    }
    set value [dict get $move value]
    if {$kind eq "emitter"} {
        if {[string trim $value] eq "" || [regexp "\[{}\n\]" $value]} {
            error "the emitter move's value '$value' is not an expression on one line without braces"
        }
        return $value
    }
    if {![sourb::finite $value]} {
        error "the $kind move's value '$value' is not a number"
    }
    if {$kind eq "series" && $value == 0} {
        error "the series move's value is 0 Ohm, which ngspice does not take"
    }
    if {$kind eq "width" && 1 + $value <= 0} {
        error "the width move's value $value leaves no width"
    }
    return $value
}

# Return the bandgap netlist text with one group of instances moved by the move {kind K
# instances {PATTERN ...} value V ?terminal NET?}. Each added element is placed before the
# .ends of the subcircuit that holds the moved instances.
proc sourb::sensitivity::copy {text move} {
    set value [value $move]
    set kind [dict get $move kind]
    set patterns [dict get $move instances]
    set lines [split [string trimright $text \n] \n]
    set words [dict create]
    foreach word [regexp -all -inline {\S+} [string tolower $text]] {
        dict set words $word 1
    }

    # Move every matching instance line
    set result {}
    set added {}
    set inside 0
    set matched {}
    set moved {}
    set number 0
    foreach line $lines {
        incr number
        set first [string index [string trimleft $line] 0]
        if {[regexp -nocase {^\s*\.subckt\s} $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\s*\.ends\y} $line]} {
            lappend result {*}$added
            set added {}
            set inside 0
        }
        set label [lindex [regexp -all -inline {\S+} $line] 0]
        set hits [lmap pattern $patterns {expr {[string match -nocase $pattern $label] ? $pattern : [continue]}}]
        if {$first in {* . + ""} || ![llength $hits]} {
            lappend result $line
            continue
        }
        foreach pattern $hits {
            dict set matched $pattern 1
        }
        if {!$inside} {
            error "netlist line $number moves instance $label outside a subcircuit"
        }
        if {[string index [string trimleft [lindex $lines $number]] 0] eq "+"} {
            error "netlist line $number moves instance $label, which continues on the next line"
        }
        set positional {}
        set parameters {}
        foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
            if {[string first = $word] >= 0} {
                lappend parameters $word
            } elseif {[llength $parameters]} {
                error "netlist line $number has the node or model '$word' after its parameters: '[string trim $line]'"
            } else {
                lappend positional $word
            }
        }
        set nodes [lrange $positional 0 end-1]
        set model [lindex $positional end]
        set width [lsearch -regexp $parameters {^[wW]=}]
        lappend moved $label
        set base [string tolower $label]

        switch -- $kind {
            gate {
                if {[llength $nodes] != 4 || $width < 0 || [lsearch -regexp $parameters {^[lL]=}] < 0} {
                    error "netlist line $number is no MOS instance 'xNAME D G S B MODEL w=.. l=..': '[string trim $line]'"
                }
                set old [lindex $nodes 1]
                set new [string tolower $old]_move
                if {[dict exists $words $new]} {
                    error "the gate move's new net $new is already a word of the netlist"
                }
                lset nodes 1 $new
                set source "vmove_[string tolower $old] $new $old dc $value"
                if {$source ni $added} {
                    lappend added $source
                }
            }
            width {
                if {$width < 0 || ![sourb::finite [string range [lindex $parameters $width] 2 end]]} {
                    error "netlist line $number has no numeric w=: '[string trim $line]'"
                }
                set old [string range [lindex $parameters $width] 2 end]
                lset parameters $width [format "w=%.10g" [expr {$old * (1 + $value)}]]
            }
            series - emitter {
                set net [dict get $move terminal]
                set places [lsearch -all -exact $nodes $net]
                if {[llength $places] != 1} {
                    error "instance $label has [llength $places] terminals on net $net, not one"
                }
                if {$kind eq "emitter" && [string tolower $model] ne "pnp_array"} {
                    error "the emitter move names instance $label of $model, not of pnp_array"
                }
                set new [string tolower ${net}_$base]
                foreach word [expr {$kind eq "emitter" ? [list $new move_$base] : [list $new]}] {
                    if {[dict exists $words $word]} {
                        error "the $kind move's new net $word is already a word of the netlist"
                    }
                }
                lset nodes [lindex $places 0] $new

                # Drive the emitter's series source from a B source on a node of its own. A B
                # source in series with the emitter takes hundreds of Newton iterations a point
                # below 27 C, while a unity E source in its place takes as few as the unmoved block.
                if {$kind eq "series"} {
                    lappend added "rmove_$base $net $new $value"
                } else {
                    lappend added "bmove_$base move_$base 0 v = {$value}" "emove_$base $net $new move_$base 0 1"
                }
            }
        }
        lappend result [join [list $label {*}$nodes $model {*}$parameters]]
    }

    # Fail on a pattern without an instance, or a series element at more than one
    foreach pattern $patterns {
        if {![dict exists $matched $pattern]} {
            error "no instance of the netlist matches '$pattern'"
        }
    }
    if {$kind in {series emitter} && [llength $moved] != 1} {
        error "the $kind move matches [llength $moved] instances ([join $moved {, }]), not one"
    }
    if {[llength $added]} {
        error "the netlist has no .ends after the moved instances"
    }
    return [join $result \n]\n
}

# Return the control lines that solve the point at the temperature in the variable celsius,
# keep it at the index in the variable index and count it in void when it fails or leaves
# the band about the nominal output
proc sourb::sensitivity::point {nets settings nominal code from} {
    set band [expr {[dict get $settings band] * $nominal}]
    set percent [format %g [expr {100 * [dict get $settings band]}]]
    return [list {*}[sourb::netlist::solve [dict get $settings reltol] [dict get $settings retry]] \
        "let curve\[\$index\] = value" {*}[sourb::netlist::keep $nets point index $from] \
        "echo sensitivity: code $code at \$celsius C \$&value V" "rusage totiter" "setplot const" \
        "if abs(value - $nominal) gt $band" \
        "  echo sensitivity: code $code at \$celsius C lies outside $percent% of $nominal V and the run is void" \
        "  let void = void + 1" "end"]
}

# Return the run deck that solves each of two trim codes at the trim
# temperature from the tempco bench's predicted start, walks from there to the hot and the
# cold temperature in steps, each point from its neighbour's solution, and prints Vref at
# the three temperatures of each code and the count of void points
proc sourb::sensitivity::deck {kit size netlist codes} {
    variable temps
    set name [dict get $kit name]
    sourb::need $kit {netlist sensitivity} "kit $name"
    sourb::need $size {nominal counts} "the sizing"
    set settings [dict get $kit netlist]
    sourb::need $settings {trim reltol retry band link} "the kit's netlist settings"
    sourb::need [dict get $kit sensitivity] {corner step} "the kit's sensitivity settings"
    set step [dict get $kit sensitivity step]
    set nominal [format %.3f [dict get $size nominal]]
    set bits [dict get $size counts bits]
    set last [expr {(1 << $bits) - 1}]
    lassign $temps cold trim hot
    if {[dict get $settings trim] != $trim} {
        error "the kit trims at [dict get $settings trim] C, and the sensitivity deck at $trim C"
    }
    set valid [lmap code $codes {expr {[string is integer -strict $code] && $code >= 0 && $code <= $last}}]
    if {[llength $codes] != 2 || 0 in $valid || [lindex $codes 0] == [lindex $codes 1]} {
        error "the trim codes '$codes' are not two different codes of 0 to $last"
    }
    set nets [sourb::netlist::nets $bits]
    set predicted [sourb::netlist::predicted $size $trim $bits]
    lassign [dict get $settings link] held free

    # Walk outwards from the trim temperature; the grid of the tempco bench gives the steps
    set grid [sourb::netlist::grid $cold $hot $trim $step]
    set count [llength $grid]
    set middle [lsearch -exact $grid $trim]

    set lines [list "* SOURB sensitivity deck of bandgap, codes [join $codes { and }] at [join $temps {, }] C, generated by sourb::sensitivity::deck; do not edit" \
        {*}[sourb::netlist::setup $kit $size]]
    lappend lines ".control" "set noaskquit" "setplot const" "let void = 0" "let curve = vector($count) * 0" \
        "foreach net [join $nets]" "  let point_{\$net} = vector($count) * 0" "end" "let point_vref = vector($count) * 0"
    foreach code $codes {
        # Solve the trim temperature from the predicted start, with the other nets free
        lappend lines "setplot const"
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend lines "alterparam trim$bit = [expr {($code >> $bit) & 1}]"
        }
        lappend lines "alterparam link = $free"
        foreach net $nets {
            lappend lines "alterparam ns_$net = [expr {[dict exists $predicted $net] ? [dict get $predicted $net] : 0}]"
        }
        lappend lines "alterparam ns_vref = $nominal" "reset" "set celsius = $trim" "set index = $middle" \
            {*}[point $nets $settings $nominal $code index]

        # Walk up to the hot end and down to the cold end, each point from the one before it,
        # and stop walking once a point is void
        lappend lines "alterparam link = $held"
        foreach {sign list} [list + [lrange $grid [expr {$middle + 1}] end] - [lreverse [lrange $grid 0 [expr {$middle - 1}]]]] {
            lappend lines "set index = $middle" "foreach celsius [join $list]" "  setplot const" "  if void = 0" \
                "    let next = \$index $sign 1" "    set from = \$index" "    set index = \"\$&next\"" \
                {*}[sourb::netlist::indent "    " [sourb::netlist::begin $nets point from]] \
                {*}[sourb::netlist::indent "    " [point $nets $settings $nominal $code from]] "  end" "end"
        }

        # Print the figures with print, since echo gives six digits
        foreach celsius $temps {
            lappend lines "setplot const" "let [key $code $celsius] = curve\[[lsearch -exact $grid $celsius]\]" "print [key $code $celsius]"
        }
    }
    lappend lines "setplot const" "print void" ".endc" ".end"

    # Write the kit's PNP array unless the netlist brings its own
    set header [sourb::bench::header $kit [sourb::kit::named $kit [dict get $kit sensitivity corner]]]
    set cells [list $netlist]
    if {![regexp -nocase -line {^\s*\.subckt\s+pnp_array\s} $netlist]} {
        set cells [linsert $cells 0 [sourb::netlist::array $kit sourb::sensitivity::deck]]
    }
    return [sourb::bench::compose [join $lines \n]\n $header $cells]
}

# Return the figures of a run trimmed exactly to the nominal output at the trim temperature,
# linear between the two codes: the code, Vref at each temperature, the end slope in ppm/K
# and the 0 K intercept of the tangent at the trim temperature of the parabola through the
# three points
proc sourb::sensitivity::trimmed {values codes nominal} {
    variable temps
    set valid [lmap code $codes {string is integer -strict $code}]
    if {[llength $codes] != 2 || 0 in $valid || [lindex $codes 0] == [lindex $codes 1]} {
        error "the trim codes '$codes' are not two different codes"
    }
    if {![sourb::finite $nominal] || $nominal <= 0} {
        error "the nominal output '$nominal' is not a positive number"
    }

    # Refuse a run with a missing, garbled or void value
    if {![dict exists $values void]} {
        error "the run printed no void count"
    }
    set void [dict get $values void]
    if {![sourb::finite $void]} {
        error "the run's void count '$void' is not a number"
    }
    if {$void != 0} {
        error "the run is void: its void count, the points that failed or left the band about the nominal output, is [format %g $void]"
    }
    set read {}
    foreach code $codes {
        foreach celsius $temps {
            set name [key $code $celsius]
            if {![dict exists $values $name]} {
                error "the run printed no $name"
            }
            set value [dict get $values $name]
            if {![sourb::finite $value]} {
                error "the run printed $name = '$value', which is not a number"
            }
            dict set read $code $celsius $value
        }
    }

    # Trim exactly between the two codes
    lassign $codes first second
    lassign $temps cold trim hot
    set low [dict get $read $first $trim]
    set high [dict get $read $second $trim]
    if {$low == $high} {
        error "codes $first and $second give the same output at $trim C"
    }
    set fraction [expr {($nominal - $low) / ($high - $low)}]
    if {$fraction < -1 || $fraction > 2} {
        error [format "the nominal output lies at %.2f of the way from code %d to code %d, more than their span outside them" \
            $fraction $first $second]
    }
    set vref {}
    foreach celsius $temps {
        set one [dict get $read $first $celsius]
        dict set vref $celsius [expr {$one + $fraction * ([dict get $read $second $celsius] - $one)}]
    }

    # Take the end slope, and the tangent at the trim temperature of the parabola
    lassign [lmap celsius $temps {dict get $vref $celsius}] y0 y1 y2
    set slope [expr {($y2 - $y0) / ($nominal * ($hot - $cold)) * 1e6}]
    set tangent [expr {$y0 * ($trim - $hot) / (($cold - $trim) * ($cold - $hot)) \
        + $y1 * (2.0 * $trim - $cold - $hot) / (($trim - $cold) * ($trim - $hot)) \
        + $y2 * ($trim - $cold) / (($hot - $cold) * ($hot - $trim))}]
    set intercept [expr {$y1 - ($trim + 273.15) * $tangent}]
    return [dict create code [expr {$first + $fraction * ($second - $first)}] vref $vref slope_ppm $slope intercept_v $intercept]
}

# Run the unmoved deck and one deck per move {NAME MOVE ...} as one job list in folder, and
# return {unmoved FIGURES moves {NAME FIGURES ...}}, each move's figures with the change of
# its slope and intercept from the unmoved run
proc sourb::sensitivity::run {kit size netlist codes moves folder} {
    sourb::need $size {nominal} "the sizing"
    set nominal [dict get $size nominal]
    dict for {name move} $moves {
        if {![regexp {^[A-Za-z0-9_]+$} $name] || $name eq "unmoved"} {
            error "move name '$name' is not a plain word other than unmoved"
        }
    }

    # Write every deck, and each moved copy beside its deck
    set copies [dict create unmoved $netlist]
    dict for {name move} $moves {
        dict set copies $name [copy $netlist $move]
    }
    file mkdir $folder
    dict for {name text} $copies {
        set run [file join $folder $name]
        sourb::spice::prepare $run [deck $kit $size $text $codes] [sourb::kit::init $kit]
        sourb::write [file join $run bandgap.spice] "* Generated by sourb::sensitivity::run, bandgap with move $name; do not edit\n$text"
    }
    sourb::spice::batch $folder [dict keys $copies] sensitivity

    # Trim each run and take its changes from the unmoved one
    set figures [dict create]
    dict for {name text} $copies {
        set values [sourb::spice::figures [file join $folder $name] {vref_* void}]
        if {[catch {trimmed $values $codes $nominal} result]} {
            error "run $name in [file join $folder $name]: $result"
        }
        dict set figures $name $result
    }
    set unmoved [dict get $figures unmoved]
    set result [dict create unmoved $unmoved moves {}]
    dict for {name move} $moves {
        set moved [dict get $figures $name]
        dict set moved slope_change_ppm [expr {[dict get $moved slope_ppm] - [dict get $unmoved slope_ppm]}]
        dict set moved intercept_change_v [expr {[dict get $moved intercept_v] - [dict get $unmoved intercept_v]}]
        dict set result moves $name $moved
    }
    return $result
}
