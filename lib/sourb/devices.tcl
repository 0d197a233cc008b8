# Device tables step

namespace eval sourb::devices {}

# Prepare the gm/ID sweeps and the mismatch Monte Carlo as one job list, run it, and
# turn the runs into build/KIT/gmid/*.tab and build/KIT/mismatch.tcl
proc sourb::devices::run {kit line} {
    set name [dict get $kit name]
    set base [sourb::kit::build $name]
    set init [sourb::kit::init $kit]

    # Write every deck into its own run folder
    set folders {}
    foreach job [concat [sourb::gmid::jobs $kit] [sourb::mismatch::jobs $kit]] {
        lassign $job folder deck
        sourb::spice::prepare [file join $base $folder] $deck $init
        lappend folders $folder
    }

    # Run them all, one ngspice thread a job
    set start [clock milliseconds]
    set list_file [sourb::spice::batch $base $folders devices]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set report [list "command: $line" \
        [format "job list: %s, %d decks, %.1f s" [file join build $name [file tail $list_file]] [llength $folders] $seconds]]
    lappend report {*}[sourb::gmid::tables $kit $base $line]
    lappend report {*}[sourb::mismatch::reduce $kit $base $line]
    return [join $report \n]
}
