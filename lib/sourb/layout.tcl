# Layout step

namespace eval sourb::layout {}

# Write the tile plan of a kit to build/KIT/plan.tcl
proc sourb::layout::plan {kit command} {
    set plan [sourb::plan::array $kit]
    dict set plan leaves [dict get $kit cells]
    set file [file join [sourb::kit::build [dict get $kit name]] plan.tcl]
    sourb::plan::write $plan $file $command
    return $file
}

# Run the kit's tiler on the plan and return the files it wrote
proc sourb::layout::tile {kit} {
    set name [dict get $kit name]
    set plan_file [file join $sourb::build $name plan.tcl]
    set plan [sourb::plan::read $plan_file]
    set out [file join $sourb::build $name mag]
    file delete -force $out
    file mkdir $out

    if {[auto_execok magic] eq ""} {
        error "magic is not on PATH"
    }
    set rcfile [sourb::kit::path [dict get $kit magicrc]]
    set script [file join $sourb::root layout $name tiler.tcl]
    set log [file join $sourb::build $name tiler.log]
    set ::env(SOURB_PLAN) $plan_file
    set ::env(SOURB_OUT) $out
    set status [catch {
        exec magic -dnull -noconsole -rcfile $rcfile $script </dev/null >$log 2>@1
    } message]
    set handle [open $log]
    set text [read $handle]
    close $handle

    # Magic exits 0 after a Tcl error in a script, so the closing line decides
    set cell [dict get $plan cell]
    if {$status || ![regexp -line {^tiler: wrote} $text]} {
        error "tiler failed, see $log:\n[join [lrange [split [string trim $text] \n] end-15 end] \n]"
    }
    foreach file [list $cell.mag $cell.gds] {
        if {![file exists [file join $out $file]]} {
            error "tiler wrote no $file, see $log"
        }
    }
    return [list [file join $out $cell.mag] [file join $out $cell.gds]]
}
