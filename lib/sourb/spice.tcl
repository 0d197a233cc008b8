# ngspice runner

namespace eval sourb::spice {}

# Return the ngspice program, SOURB_NGSPICE if set, or fail when it cannot be found
proc sourb::spice::program {} {
    set name [expr {[info exists ::env(SOURB_NGSPICE)] ? $::env(SOURB_NGSPICE) : "ngspice"}]
    set found [auto_execok $name]
    if {$found eq ""} {
        error "ngspice is missing: '$name' is not an executable on PATH"
    }
    return [lindex $found 0]
}

# Write a deck and its .spiceinit into a fresh run folder, run ngspice -b there and
# return the dictionary of its printed `name = value` lines whose names match a pattern
proc sourb::spice::run {folder deck patterns {init {}}} {
    set program [program]
    file delete -force $folder
    file mkdir $folder
    set deck_file [file join $folder deck.sp]
    set output_file [file join $folder output.txt]
    sourb::write $deck_file $deck

    # Keep one thread per run, since the runs share the machine's cores
    sourb::write [file join $folder .spiceinit] [join [concat $init [list "set num_threads=1"]] \n]\n

    # Run in the folder so that ngspice reads its .spiceinit, with HOME pointing there too
    set here [pwd]
    set saved {}
    foreach name {OMP_NUM_THREADS HOME} {
        if {[info exists ::env($name)]} {dict set saved $name $::env($name)}
    }
    try {
        cd $folder
        set ::env(OMP_NUM_THREADS) 1
        set ::env(HOME) [pwd]
        set status [catch {exec $program -b deck.sp >& output.txt} message options]
    } finally {
        cd $here
        foreach name {OMP_NUM_THREADS HOME} {
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            } else {
                unset -nocomplain ::env($name)
            }
        }
    }
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "ngspice exited with status [lindex $code 2] on $deck_file (see $output_file)"
        }
        error "ngspice could not run on $deck_file: $message"
    }
    return [parse [sourb::text $output_file "ngspice output file"] $patterns $output_file]
}

# Read the figures out of an ngspice printout and fail on any error line
proc sourb::spice::parse {text patterns source} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\y} $line] || [regexp {simulation\(s\) aborted} $line]} {
            error "ngspice reported an error in $source: [string trim $line]"
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        set wanted 0
        foreach pattern $patterns {
            if {[string match $pattern $name]} {set wanted 1}
        }
        if {!$wanted} {
            continue
        }
        if {![sourb::finite $value]} {
            error "ngspice printed $name = '$value' in $source, which is not a finite number"
        }
        if {[dict exists $values $name]} {
            error "ngspice printed $name twice in $source"
        }
        dict set values $name $value
    }

    # Fail on any name or pattern that was never printed
    foreach pattern $patterns {
        set found [dict keys $values $pattern]
        if {![llength $found]} {
            error "ngspice printed no value for '$pattern' in $source"
        }
    }
    return $values
}
