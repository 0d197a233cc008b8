# Runner fixture: a listed miss that raises an error

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error}

test runner-listed "a listed case whose body raises an error" -body {
    error "no such figure"
} -result 3

test runner-other "a case that passes" -body {
    expr {1 + 1}
} -result 2

cleanupTests
