# Junction model

namespace eval sourb::model {
    # Boltzmann constant over the elementary charge, exact since the 2019 SI
    variable kq [expr {1.380649e-23 / 1.602176634e-19}]
}

# Return k/q of a parameter set, exact unless the set carries its own
proc sourb::model::kq {params} {
    if {[dict exists $params kq]} {
        return [dict get $params kq]
    }
    return $sourb::model::kq
}

# Check that a parameter set holds every value that the model needs
proc sourb::model::require {params names} {
    foreach name $names {
        if {![dict exists $params $name]} {
            error "model parameter '$name' is missing"
        }
        set value [dict get $params $name]
        if {![sourb::finite $value]} {
            error "model parameter '$name' = '$value' is not a number"
        }
    }
}

# Return the 0 K intercept of the tangent at Tr, Vg0 + (eta - m) k Tr/q
proc sourb::model::intercept {params} {
    require $params {vg0 eta m tr}
    dict with params {}
    return [expr {$vg0 + ($eta - $m) * [kq $params] * $tr}]
}

# Return the slope lambda = -dVBE/dT of the tangent at Tr, eq. (11)
proc sourb::model::slope {params} {
    require $params {tr vbe_tr}
    dict with params {}
    return [expr {([intercept $params] - $vbe_tr) / $tr}]
}

# Return the part of VBE(T) that the tangent at Tr leaves, the last term of eq. (10)
proc sourb::model::curvature {params temp} {
    require $params {eta m tr}
    if {$temp <= 0} {
        error "temperature $temp K is not above 0 K"
    }
    dict with params {}
    return [expr {($eta - $m) * [kq $params] * ($temp - $tr - $temp * log(double($temp) / $tr))}]
}

# Return VBE at an absolute temperature, eq. (10) with the collector current in T^m
proc sourb::model::vbe {params temp} {
    return [expr {[intercept $params] - [slope $params] * $temp + [curvature $params $temp]}]
}

# Return the absolute temperature of a Celsius value
proc sourb::model::kelvin {celsius} {
    return [expr {$celsius + 273.15}]
}

# Return the box-method TC in ppm/K of a curve of {celsius value} pairs around a nominal output
proc sourb::model::box {curve nominal} {
    if {![sourb::finite $nominal] || $nominal <= 0} {
        error "nominal output '$nominal' is not a finite positive number"
    }
    if {[llength $curve] == 0} {
        error "the curve is empty"
    }

    # Check every point and collect the temperatures
    set seen {}
    foreach point $curve {
        if {[llength $point] != 2} {
            error "point '$point' is not a pair of temperature and value"
        }
        lassign $point celsius value
        if {![sourb::finite $celsius]} {
            error "temperature '$celsius' is not a finite number"
        }
        if {![sourb::finite $value]} {
            error "value '$value' at $celsius C is not a finite number"
        }
        if {[dict exists $seen [expr {double($celsius)}]]} {
            error "temperature $celsius C appears more than once in the curve"
        }
        dict set seen [expr {double($celsius)}] $value
    }
    if {[dict size $seen] < 2} {
        error "the curve has one point and spans no temperature"
    }

    # Take the spreads of value and temperature
    set temps [lsort -real [dict keys $seen]]
    set values [lsort -real [dict values $seen]]
    set span [expr {[lindex $temps end] - [lindex $temps 0]}]
    set spread [expr {[lindex $values end] - [lindex $values 0]}]
    return [expr {$spread / ($nominal * $span) * 1e6}]
}
