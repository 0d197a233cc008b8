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

cleanupTests
