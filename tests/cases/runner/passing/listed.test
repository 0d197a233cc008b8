# Runner fixture: a listed miss that passes

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error}

test runner-listed "a listed case that passes" -body {
    expr {1 + 1}
} -result 2

test runner-other "a case that passes" -body {
    expr {1 + 1}
} -result 2

cleanupTests
