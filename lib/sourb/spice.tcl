# ngspice runner

namespace eval sourb::spice {}

# Return the name of the ngspice program, SOURB_NGSPICE if set
proc sourb::spice::name {} {
    return [expr {[info exists ::env(SOURB_NGSPICE)] ? $::env(SOURB_NGSPICE) : "ngspice"}]
}

# Return the ngspice program, or fail when it cannot be found
proc sourb::spice::program {} {
    set name [name]
    set found [auto_execok $name]
    if {$found eq ""} {
        error "ngspice is missing: '$name' is not an executable on PATH"
    }
    return [lindex $found 0]
}

# Write a deck and its .spiceinit into a fresh run folder
proc sourb::spice::prepare {folder deck {init {}}} {
    file delete -force $folder
    file mkdir $folder
    sourb::write [file join $folder deck.sp] $deck

    # Keep one thread per run, since the runs share the machine's cores
    sourb::write [file join $folder .spiceinit] [join [concat $init [list "set num_threads=1"]] \n]\n
}

# Return the figures that a finished run folder printed
proc sourb::spice::figures {folder patterns} {
    set output_file [file join $folder output.txt]
    return [parse [sourb::text $output_file "ngspice output file"] $patterns $output_file]
}

# Write a deck and its .spiceinit into a fresh run folder, run ngspice -b there as one
# job of a list would run, and return the dictionary of its printed `name = value` lines
# whose names match a pattern
proc sourb::spice::run {folder deck patterns {init {}}} {
    program
    prepare $folder $deck $init
    set deck_file [file join $folder deck.sp]
    set output_file [file join $folder output.txt]

    # Run in the folder so that ngspice reads its .spiceinit
    set here [pwd]
    try {
        cd $folder
        set status [catch {exec /bin/sh -c [job .]} message options]
    } finally {
        cd $here
    }
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "ngspice exited with status [lindex $code 2] on $deck_file (see $output_file)"
        }
        error "ngspice could not run on $deck_file: $message"
    }
    return [figures $folder $patterns]
}

# Return the shell line that runs one prepared folder, relative to the job list's folder,
# with HOME in the folder and one thread
proc sourb::spice::job {folder} {
    return "cd $folder && HOME=\$PWD OMP_NUM_THREADS=1 [name] -b deck.sp > output.txt 2>&1"
}

# Run every prepared folder of a job list through GNU parallel, one job a core unless
# SOURB_JOBS says otherwise, with the options of SOURB_PARALLEL added (for example
# --sshloginfile), and fail naming the deck of every job that failed
proc sourb::spice::batch {base folders name} {
    program
    if {[auto_execok parallel] eq ""} {
        error "GNU parallel is missing: 'parallel' is not on PATH (Debian package parallel)"
    }
    if {![llength $folders]} {
        error "the job list $name is empty"
    }
    foreach folder $folders {
        if {![regexp {^[A-Za-z0-9_.][A-Za-z0-9_./-]*$} $folder]} {
            error "run folder '$folder' is not a plain relative path"
        }
        if {![file exists [file join $base $folder deck.sp]]} {
            error "run folder $folder of $name holds no deck.sp"
        }
    }
    set list_file [file join $base $name.jobs]
    set log_file [file join $base $name.joblog]
    sourb::write $list_file [join [lmap folder $folders {job $folder}] \n]\n
    file delete $log_file
    set jobs [expr {[info exists ::env(SOURB_JOBS)] ? $::env(SOURB_JOBS) : "100%"}]
    set options [expr {[info exists ::env(SOURB_PARALLEL)] ? [regexp -all -inline {\S+} $::env(SOURB_PARALLEL)] : {}}]

    # Let parallel count failures in the job log, and read them from there
    set here [pwd]
    try {
        cd $base
        catch {exec parallel --jobs $jobs --halt never --joblog [file tail $log_file] {*}$options \
            :::: [file tail $list_file] 2>@1} message
    } finally {
        cd $here
    }
    if {![file exists $log_file]} {
        error "GNU parallel wrote no job log for $list_file: $message"
    }
    set finished {}
    set failed {}
    foreach line [lrange [split [string trim [sourb::text $log_file "job log"]] \n] 1 end] {
        set fields [split $line \t]
        if {[llength $fields] < 9} {
            error "$log_file has an unreadable line '$line'"
        }
        lassign [lrange $fields 6 8] status signal command
        if {![regexp {^cd (\S+) &&} $command -> folder]} {
            error "$log_file has a job '$command' that is not from the list"
        }
        dict set finished $folder 1
        if {$status != 0 || $signal != 0} {
            lappend failed "[file join $base $folder deck.sp] (exit $status, signal $signal)"
        }
    }
    foreach folder $folders {
        if {![dict exists $finished $folder]} {
            lappend failed "[file join $base $folder deck.sp] (never run)"
        }
    }
    if {[llength $failed]} {
        error "[llength $failed] of [llength $folders] ngspice jobs in $list_file failed: [join $failed {; }]"
    }
    return $list_file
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
