package require tcltest
namespace import ::tcltest::*

test after-exit-sum {two and two} -body {
    expr {2 + 2}
} -result 4

cleanupTests

exit 1
