package require tcltest 2.5
namespace import ::tcltest::*

testConstraint kitInstalled 0

test skipped-1 {a sum} -body {
    expr {1 + 1}
} -result 2

test skipped-2 {a sum that needs the kit} -constraints kitInstalled -body {
    expr {2 + 2}
} -result 4

cleanupTests
