package require tcltest
namespace import ::tcltest::*

test clean-sum {two and two} -body {
    expr {2 + 2}
} -result 4

test clean-join {two words joined} -body {
    join {a b} -
} -result a-b

cleanupTests
