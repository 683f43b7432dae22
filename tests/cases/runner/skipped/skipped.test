package require tcltest
namespace import ::tcltest::*

testConstraint absent 0

test skipped-pass {two and two} -body {
    expr {2 + 2}
} -result 4

test skipped-absent {left out by a constraint} -constraints absent -body {
    expr {2 + 2}
} -result 4

cleanupTests
