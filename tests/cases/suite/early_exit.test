package require tcltest 2.5
namespace import ::tcltest::*

test early_exit-1 {a sum} -body {
    expr {1 + 1}
} -result 2

exit 0

test early_exit-2 {a sum after the exit} -body {
    expr {2 + 2}
} -result 5

cleanupTests
