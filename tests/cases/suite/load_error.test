package require tcltest 2.5
namespace import ::tcltest::*

test load_error-1 {a sum} -body {
    expr {1 + 1}
} -result 2

set models [file join $::env(GLEAN_UNSET_ROOT) models]

test load_error-2 {a sum after the error} -body {
    expr {2 + 2}
} -result 4

cleanupTests
