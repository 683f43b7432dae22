package require tcltest
namespace import ::tcltest::*

test after-error-sum {two and two} -body {
    expr {2 + 2}
} -result 4

cleanupTests

error "raised after the summary"
