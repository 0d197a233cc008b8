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

# Evaluate a script of `dict set NAME ...` lines in a safe interpreter and return NAME
proc sourb::evaluate {text name} {
    set interp [interp create -safe]
    try {
        $interp eval $text
        return [$interp eval [list set $name]]
    } finally {
        interp delete $interp
    }
}

# Fail unless a dictionary holds every key, naming what it is
proc sourb::need {value keys what} {
    foreach key $keys {
        if {![dict exists $value $key]} {
            error "$what has no $key"
        }
    }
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
    if {[catch {sourb::evaluate [sourb::text $file kit] kit} kit]} {
        error "kits/$name.tcl: $kit"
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

# Read one TOML value of a corner entry: a string, a number or an inline table of numbers
proc sourb::kit::value {text where} {
    if {[regexp {^"([^"]*)"$} $text -> word]} {
        return $word
    }
    if {[sourb::finite $text]} {
        return $text
    }
    if {[regexp {^\{(.*)\}$} $text -> inner]} {
        set table [dict create]
        foreach item [split $inner ,] {
            if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $item -> name number] || ![sourb::finite $number]} {
                error "$where: '$item' is not a parameter set to a number"
            }
            dict set table $name $number
        }
        return $table
    }
    error "$where: '$text' is not a string, a number or a table of numbers"
}

# Return the [[HEADER]] entries of a limits file in order, each a dictionary of the keys that
# it reads and its line number. Another key fails when strict is set and is passed over
# when it is not.
proc sourb::kit::entries {file header keys strict} {
    set text [sourb::text $file "limits file"]
    set entries {}
    set entry ""
    set number 0
    foreach line [concat [split $text \n] {{[end]}}] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        # Close the open entry at the next table header
        if {[string index $line 0] eq "\["} {
            if {$entry ne ""} {
                lappend entries $entry
            }
            set entry [expr {$line eq "\[\[$header\]\]" ? [dict create line $number] : ""}]
            continue
        }
        if {$entry eq ""} {
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $line -> key text]} {
            error "$file:$number: '$line' is not a key and a value"
        }
        if {$key ni $keys} {
            if {$strict} {
                error "$file:$number: $header key '$key' is not known to the tool"
            }
            continue
        }
        dict set entry $key [value $text $file:$number]
    }
    return $entries
}

# Return the corners of the kit's specification, in the order of its limits file
proc sourb::kit::corners {kit} {
    set file [file join $sourb::root [dict get $kit limits]]
    set corners [lmap entry [entries $file corner {name process vdd temp res cap hbt params} 1] {
        corner $entry $file
    }]
    if {![llength $corners]} {
        error "$file holds no \[\[corner\]\] entry"
    }
    return $corners
}

# Return the upper bound of one spec row of the kit's limits file
proc sourb::kit::spec_max {kit name} {
    set file [file join $sourb::root [dict get $kit limits]]
    set rows [lsearch -all -inline -index 1 -exact [lmap entry [entries $file spec {name max} 0] {
        list [dict get $entry line] [expr {[dict exists $entry name] ? [dict get $entry name] : ""}] $entry
    }] $name]
    if {[llength $rows] != 1} {
        error "$file holds [llength $rows] spec rows named $name, not one"
    }
    set entry [lindex $rows 0 2]
    if {![dict exists $entry max] || ![sourb::finite [dict get $entry max]]} {
        error "$file:[dict get $entry line]: the spec row $name has no numeric max"
    }
    return [dict get $entry max]
}

# Check one corner entry and fill in its typical passive corners
proc sourb::kit::corner {corner file} {
    set where "$file:[dict get $corner line]"
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "$where: the corner has no $key"
        }
    }
    if {[dict get $corner process] ni {tt ss ff sf fs}} {
        error "$where: process '[dict get $corner process]' is not one of tt ss ff sf fs"
    }
    foreach key {vdd temp} {
        if {![sourb::finite [dict get $corner $key]]} {
            error "$where: $key '[dict get $corner $key]' is not a number"
        }
    }
    foreach key {res cap hbt} {
        if {![dict exists $corner $key]} {
            dict set corner $key typ
        }
    }
    if {![dict exists $corner params]} {
        dict set corner params {}
    }
    return [dict remove $corner line]
}

# Return one corner of the kit's specification by name
proc sourb::kit::named {kit name} {
    foreach corner [corners $kit] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "the specification of [dict get $kit name] has no corner '$name'"
}

# Return the lines of a model library's section, with its calls written out and whole paths
proc sourb::kit::section {file name} {
    set text [sourb::text $file "model library"]
    if {![regexp -line -indices "^\\.lib\[ \t\]+[string map {. \\.} $name]\[ \t\]*\$" $text start]} {
        error "$file has no section '$name'"
    }
    set rest [string range $text [lindex $start 1]+1 end]
    if {![regexp -line -indices {^\.endl} $rest stop]} {
        error "section '$name' of $file has no .endl"
    }
    set folder [file dirname $file]
    set lines {}
    foreach line [split [string range $rest 0 [lindex $stop 0]-1] \n] {
        set words [lmap word [regexp -all -inline {\S+} $line] {string trim $word {"'}}]
        switch -glob -- [string tolower [lindex $words 0]] {
            .lib {
                lappend lines {*}[section [file join $folder [lindex $words 1]] [lindex $words 2]]
            }
            .include - .inc {
                lappend lines ".include [file join $folder [lindex $words 1]]"
            }
            .* {
                lappend lines [string trim $line]
            }
        }
    }
    return $lines
}

# Return the lines that load the kit's models at a corner, the files that signoff loads,
# with the mismatch switch on when asked
proc sourb::kit::models {kit corner {mismatch 0}} {
    set spice [dict get $kit spice]
    set process [dict get $corner process]
    switch -- [dict get $spice family] {
        sky130 {
            set file [path [dict get $spice library]]
            set name $process[expr {$mismatch ? "_mm" : ""}]
            set text [join [section $file $name] \n]

            # Swap the passive corner in, since the kit pairs it with typical devices only
            if {[dict get $corner res] ne "typ"} {
                if {[string first res_nom $text] < 0} {
                    error "section $name of $file names no passive corner to replace"
                }
                set res [dict get $corner res]
                set cap [dict get $corner cap]
                set text [string map [list res_nom res_$res cap_nom cap_$cap \
                    res_typical__cap_typical res_${res}__cap_$cap] $text]
            }
            return [split $text \n]
        }
        ihp {
            set folder [path [dict get $spice folder]]
            set end [expr {$mismatch ? "_mismatch" : ""}]
            set diode [expr {$process in {ss ff} ? $process : "tt"}]
            set lines {}
            foreach {file section} [list MOSlv mos_$process$end MOShv mos_$process$end \
                    RES res_[dict get $corner res]$end CAP cap_[dict get $corner cap]$end \
                    HBT hbt_[dict get $corner hbt]$end DIO dio_$diode] {
                lappend lines ".lib $folder/corner$file.lib $section"
            }
            lappend lines ".include $folder/sg13g2_bondpad.lib"
            return $lines
        }
        default {
            error "model family '[dict get $spice family]' is not sky130 or ihp"
        }
    }
}

# Return the .spiceinit lines of the kit, with $PDK_ROOT expanded
proc sourb::kit::init {kit} {
    return [lmap line [dict get $kit spice init] {path $line}]
}
