# Paper figures

namespace eval sourb::paper {
    # kT/q at 300 K as the reference paper rounds it
    variable rounded [expr {0.026 / 300.0}]

    # Section 2 example and section 4 examples 1 and 3
    variable example {vg0 1.156 eta 4.0 tr 300.0 vbe_tr 0.700}
    variable calibration {dvbe 20.0 dptat 0.5 gain 15.0 eta 3.5 a2_error_ppm 2000.0}
}

# Check a finite decimal number and return it, so that nan, inf and garbled text fail
proc sourb::paper::number {text what} {
    if {![sourb::finite $text]} {
        error "$what '$text' is not a decimal number"
    }
    return $text
}

# Return 1 when a value rounds to a printed figure, within half a unit of its last digit
proc sourb::paper::agrees {value printed} {
    number $value "computed value"
    number $printed "printed figure"
    if {[regexp {[eE]} $printed]} {
        error "printed figure '$printed' must be written without an exponent"
    }
    set decimals [expr {[regexp {\.([0-9]*)$} $printed -> digits] ? [string length $digits] : 0}]
    set half [expr {0.5 * pow(10, -$decimals)}]

    # Allow for the binary error of the subtraction only
    set slack [expr {1e-12 * max(1.0, abs($printed))}]
    return [expr {abs($value - $printed) <= $half + $slack}]
}

# Return every figure as a list of {name unit computed printed checked} for one k/q
proc sourb::paper::figures {kq} {
    variable example
    variable calibration
    number $kq "k/q"
    set rows {}

    # Tangent intercepts and slopes of section 2
    foreach m {1 0 -1} printed_intercept {1.234 1.260 1.286} printed_slope {1.780 1.867 1.953} {
        set params [dict merge $example [list m $m kq $kq]]
        lappend rows [list "intercept at 0 K, m = $m" V \
            [sourb::model::intercept $params] $printed_intercept 1]
        lappend rows [list "slope at Tr, m = $m" mV/K \
            [expr {1e3 * [sourb::model::slope $params]}] $printed_slope 1]
    }

    # Curvature correction factor of section 3.2
    dict with calibration {}
    lappend rows [list "(eta - 1)/eta at eta = 3.5" "" [expr {($eta - 1) / $eta}] 0.7143 1]

    # Worst case of the uncalibrated reference, example 1 of section 4
    set worst [expr {$dvbe + $gain * $dptat}]
    lappend rows [list "worst-case deviation, A = 15" mV $worst 27.5 1]

    # Rotation about the 0 K point of the m = 1 tangent, examples 1 and 3, compared only
    set vref [sourb::model::intercept [dict merge $example [list m 1 kq $kq]]]
    set tr [dict get $example tr]
    lappend rows [list "worst-case TC, example 1" ppm/K [expr {1e3 * $worst / ($vref * $tr)}] 74 0]
    lappend rows [list "TC of a 0.2% A2 error, example 3" ppm/K [expr {$a2_error_ppm / $tr}] 7 0]
    return $rows
}

# Print every figure in both columns and fail when a checked figure disagrees
proc sourb::paper::run {} {
    variable rounded
    set exact $sourb::model::kq
    set lines {}
    lappend lines [format "%-36s %-6s %12s %12s %8s  %s" figure unit "kT/q 26 mV" "exact kT/q" paper verdict]
    set failing {}
    foreach row [figures $rounded] other [figures $exact] {
        lassign $row name unit value printed checked
        set exact_value [lindex $other 2]
        if {!$checked} {
            set verdict "compared only"
        } elseif {[agrees $value $printed]} {
            set verdict agrees
        } else {
            set verdict DISAGREES
            lappend failing $name
        }
        lappend lines [format "%-36s %-6s %12.5f %12.5f %8s  %s" $name $unit $value $exact_value $printed $verdict]
    }
    lappend lines "kT/q at 300 K: [format %.4f [expr {1e3 * $rounded * 300}]] mV rounded, [format %.4f [expr {1e3 * $exact * 300}]] mV exact"
    lappend lines "verdicts use the 26 mV column, as the reference paper does"
    set report [join $lines \n]
    if {[llength $failing]} {
        error "$report\npaper figures disagree: [join $failing {; }]"
    }
    return $report
}
