# Shared test set-up

package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require sourb
set cases [file join $root tests cases]

# Keep scratch files under build/test, never in the working folder
set scratch [file join $root build test [file rootname [file tail $::argv0]]]
file mkdir $scratch
configure -verbose {start pass error} -tmpdir $scratch

# Return the message of a failed command, or "no error"
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}
