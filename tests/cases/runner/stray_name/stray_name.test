package require tcltest
namespace import ::tcltest::*

test stray-name-print {prints a failure report of a test that did not run} -body {
    puts "==== stray name printed FAILED"
    puts "==== stray name FAILED\n"
    expr {2 + 2}
} -result 4

cleanupTests
