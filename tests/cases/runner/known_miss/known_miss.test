package require tcltest
namespace import ::tcltest::*

test known-miss-plain {a failing test listed by its name} -body {
    expr {2 + 2}
} -result 5

test {known miss spaced} {a failing test listed by a name in braces} -body {
    expr {2 + 2}
} -result 5

test known-miss-fixed {a listed test that passes now} -body {
    expr {2 + 2}
} -result 4

cleanupTests
