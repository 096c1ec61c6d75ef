package require tcltest 2.5
namespace import ::tcltest::*

test no_cleanup-1 {a sum} -body {
    expr {1 + 1}
} -result 2
