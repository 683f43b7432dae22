package require tcltest
namespace import ::tcltest::*

test space-name-pass {two and two} -body {
    expr {2 + 2}
} -result 4

test {two words} {a failing test whose name holds a space} -body {
    expr {2 + 2}
} -result 5

cleanupTests
