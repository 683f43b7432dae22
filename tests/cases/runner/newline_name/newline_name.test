package require tcltest
namespace import ::tcltest::*

# The name spans two lines, so its failure lines cannot be read back.
test "first line\nsecond line" {a failing test whose name holds a line break} -body {
    expr {2 + 2}
} -result 5

cleanupTests
