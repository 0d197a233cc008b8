# Kit descriptions

namespace eval sourb {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable build [file join $root build]
}

namespace eval sourb::kit {}

# Return the text of a file, or fail naming what it should have held
proc sourb::text {file what} {
    if {![file exists $file]} {
        error "$what $file is missing"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    return $text
}

# Write a text into a file as it stands
proc sourb::write {file text} {
    set handle [open $file w]
    puts -nonewline $handle $text
    close $handle
}

# Return 1 for a finite decimal number, 0 for nan, inf or anything garbled
proc sourb::finite {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs(double($text)) < 1e300}]
}

# Read kits/NAME.tcl in a safe interpreter and return its dictionary
proc sourb::kit::load {name} {
    if {![regexp {^[a-z0-9_]+$} $name]} {
        error "kit name '$name' is not a plain word"
    }
    set file [file join $sourb::root kits $name.tcl]
    if {![file exists $file]} {
        set known [lmap path [lsort [glob -nocomplain -directory [file join $sourb::root kits] *.tcl]] {
            file rootname [file tail $path]
        }]
        error "unknown kit '$name': no kits/$name.tcl (known: [join $known {, }])"
    }
    set interp [interp create -safe]
    try {
        set handle [open $file]
        set text [read $handle]
        close $handle
        $interp eval $text
        set kit [$interp eval {set kit}]
    } on error {message} {
        error "kits/$name.tcl: $message"
    } finally {
        interp delete $interp
    }
    if {[dict get $kit name] ne $name} {
        error "kits/$name.tcl names itself '[dict get $kit name]'"
    }
    return $kit
}

# Expand $PDK_ROOT and other environment references in a kit path
proc sourb::kit::path {text} {
    set result ""
    while {[regexp -indices {\$([A-Z_]+)} $text whole name]} {
        set variable [string range $text {*}$name]
        if {![info exists ::env($variable)]} {
            error "environment variable $variable is not set, and '$text' needs it"
        }
        append result [string range $text 0 [lindex $whole 0]-1] $::env($variable)
        set text [string range $text [lindex $whole 1]+1 end]
    }
    return $result$text
}

# Return the build folder of a kit, made if missing
proc sourb::kit::build {name args} {
    set folder [file join $sourb::build $name {*}$args]
    file mkdir $folder
    return $folder
}
