# Runner fixture: an unlisted case that fails its assertion

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error}

test runner-unlisted "an unlisted case whose result is 2, not 3" -body {
    expr {1 + 1}
} -result 3

test runner-listed "the listed case, failing its assertion" -body {
    expr {1 + 1}
} -result 3

cleanupTests
