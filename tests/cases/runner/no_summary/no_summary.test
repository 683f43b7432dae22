package require tcltest
namespace import ::tcltest::*

test no-summary-sum {two and two} -body {
    expr {2 + 2}
} -result 4
