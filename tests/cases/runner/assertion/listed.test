# Runner fixture: a listed miss that fails its assertion

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error}

test runner-listed "a listed case whose result is 2, not 3" -body {
    expr {1 + 1}
} -result 3

test runner-other "a case that passes" -body {
    expr {1 + 1}
} -result 2

cleanupTests
