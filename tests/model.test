# Junction model

source [file join [file dirname [info script]] common.tcl]

# Vg0 1.2 V, eta 3, m 1, k/q 1e-4 V/K, Tr 300 K, VBE(Tr) 0.6 V
set params {vg0 1.2 eta 3 m 1 kq 1e-4 tr 300.0 vbe_tr 0.6}

# Return 1 when two values differ by no more than a tolerance
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test model-intercept {the intercept is 1.2 + (3 - 1) x 1e-4 x 300 = 1.26 V} -body {
    set value [sourb::model::intercept $params]
    list [near $value 1.26 1e-12] [format %.6f $value]
} -result {1 1.260000}

test model-slope {the slope is (1.26 - 0.6) / 300 = 0.0022 V/K} -body {
    set value [sourb::model::slope $params]
    list [near $value 0.0022 1e-15] [format %.7f $value]
} -result {1 0.0022000}

test model-vbe-tr {VBE at Tr equals VBE(Tr) within 1e-12 V} -body {
    near [sourb::model::vbe $params 300] 0.6 1e-12
} -result 1

test model-vbe-point {VBE at 400 K is 1.26 - 0.0022 x 400 + 2e-4 (100 - 400 ln(4/3)) within 1e-12 V} -body {
    set expected [expr {1.26 - 0.0022 * 400 + 2e-4 * (100 - 400 * log(4.0 / 3.0))}]
    near [sourb::model::vbe $params 400] $expected 1e-12
} -result 1

test model-curvature-tr {the curvature is zero at Tr} -body {
    sourb::model::curvature $params 300
} -result 0.0

test model-curvature-sign {the curvature is negative below and above Tr when eta > m} -body {
    lmap temp {200 299 301 400} {expr {[sourb::model::curvature $params $temp] < 0}}
} -result {1 1 1 1}

test model-curvature-sign-low-eta {the curvature is positive below and above Tr when eta < m} -body {
    set low [dict replace $params eta 0.5]
    lmap temp {200 299 301 400} {expr {[sourb::model::curvature $low $temp] > 0}}
} -result {1 1 1 1}

test model-integer-temperatures {integer temperatures give the VBE of real ones within 1e-12 V} -body {
    set whole [dict replace $params tr 300]
    lmap temp {200 400} {near [sourb::model::vbe $whole $temp] [sourb::model::vbe $params $temp.0] 1e-12}
} -result {1 1}

test model-exact-kq {without kq the exact k/q of 2019 is used} -body {
    set exact [dict remove $params kq]
    near [sourb::model::intercept $exact] [expr {1.2 + 2 * 1.380649e-23 / 1.602176634e-19 * 300}] 1e-15
} -result 1

test model-kelvin {27 C is 300.15 K} -body {
    sourb::model::kelvin 27
} -result 300.15

# Check every parameter that a figure needs
foreach {command name} {intercept vg0 intercept eta intercept m intercept tr slope vbe_tr} {
    test model-missing-$command-$name "$command without $name fails" -body {
        failure {sourb::model::$command [dict remove $params $name]}
    } -result "model parameter '$name' is missing"
}

foreach {label value} {nan nan nan-upper NaN garbled 1.2.3 empty {} word abc} {
    test model-$label-vg0 "a vg0 of '$value' fails" -body {
        failure {sourb::model::intercept [dict replace $params vg0 $value]}
    } -result "model parameter 'vg0' = '$value' is not a number"
}

test model-nan-curvature {a nan eta fails in the curvature} -body {
    failure {sourb::model::curvature [dict replace $params eta nan] 300}
} -result {model parameter 'eta' = 'nan' is not a number}

test model-inf-vg0 {an infinite vg0 fails} -body {
    failure {sourb::model::intercept [dict replace $params vg0 inf]}
} -result {model parameter 'vg0' = 'inf' is not a number}

foreach temp {0 -1 0.0} {
    test model-temperature-$temp "VBE at $temp K fails" -body {
        failure {sourb::model::vbe $params $temp}
    } -result "temperature $temp K is not above 0 K"
}

# Box-method TC on a 0.600 V output from -40 C to 125 C
test model-box-max-first {a 0.99 mV spread with the maximum first gives 0.99e-3 / (0.600 x 165) x 1e6 = 10.0 ppm/K} -body {
    set value [sourb::model::box {{-40 0.60050} {27 0.60099} {85 0.60020} {125 0.60000}} 0.600]
    list [near $value 10.0 1e-9] [format %.2f $value]
} -result {1 10.00}

test model-box-min-first {a 0.99 mV spread with the minimum first gives the same 10.0 ppm/K} -body {
    set value [sourb::model::box {{-40 0.60000} {27 0.60030} {85 0.60099} {125 0.60060}} 0.600]
    list [near $value 10.0 1e-9] [format %.2f $value]
} -result {1 10.00}

test model-box-descending {the curve in descending temperature order gives the same 10.0 ppm/K} -body {
    set value [sourb::model::box {{125 0.60000} {85 0.60020} {27 0.60099} {-40 0.60050}} 0.600]
    list [near $value 10.0 1e-9] [format %.2f $value]
} -result {1 10.00}

test model-box-flat {a flat curve gives 0 ppm/K} -body {
    sourb::model::box {{-40 0.6} {27 0.6} {125 0.6}} 0.600
} -result 0.0

foreach {label curve pattern} {
    empty {} {the curve is empty}
    one-point {{27 0.6}} {*one point*spans no temperature}
    not-pair {{-40 0.6} {27 0.6 1} {125 0.6}} {point '27 0.6 1' is not a pair*}
    nan {{-40 0.6} {27 nan} {125 0.6}} {value 'nan' at 27 C is not a finite number}
    garbled {{-40 0.6} {27 0.6.1} {125 0.6}} {value '0.6.1' at 27 C is not a finite number}
    inf-temperature {{-40 0.6} {inf 0.6}} {temperature 'inf' is not a finite number}
    repeated {{-40 0.6} {27 0.6} {27.0 0.61}} {temperature 27.0 C appears more than once*}
} {
    test model-box-$label "a box TC of the curve '$curve' fails" -body {
        failure {sourb::model::box $curve 0.600}
    } -match glob -result $pattern
}

foreach nominal {0 0.0 -0.6 nan abc} {
    test model-box-nominal-$nominal "a box TC on a nominal of '$nominal' fails" -body {
        failure {sourb::model::box {{-40 0.6} {125 0.601}} $nominal}
    } -match glob -result "nominal output '$nominal' is not a finite positive number"
}

cleanupTests
