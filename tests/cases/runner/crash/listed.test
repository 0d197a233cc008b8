# Runner fixture: a listed miss that fails its assertion in a file that then crashes

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error}

test runner-listed "a listed case whose result is 2, not 3" -body {
    expr {1 + 1}
} -result 3

exit 3
