# Runs every tests/*.test in its own tclsh and sums the results. A failure listed
# in tests/misses is printed as a known miss and does not fail the run.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

set misses {}
if {[file exists [file join $here misses]]} {
    set fh [open [file join $here misses]]
    foreach line [split [read $fh] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        lappend misses [lindex $line 0]
    }
    close $fh
}

set passed 0
set failed 0
set skipped 0
set unexpected {}
set known {}
set broken {}
set files [lsort [glob -nocomplain -directory $here *.test]]
if {![llength $files]} {
    puts "no test files in $here"
    exit 1
}
foreach file $files {
    set code [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken [file tail $file]
        continue
    }
    incr passed $pass
    incr skipped $skip
    incr failed $fail
    foreach {-> name} [regexp -all -inline -line {^==== (\S+) FAILED} $output] {
        if {$name in $misses} {
            lappend known $name
        } else {
            lappend unexpected $name
        }
    }
}

puts ""
foreach name $known { puts "known miss (tests/misses): $name" }
foreach name $misses {
    if {$name ni $known} { puts "listed miss that did not fail: $name" }
}
foreach name $unexpected { puts "FAILED: $name" }
foreach name $broken { puts "test file did not finish: $name" }
puts "tcltest: $passed passed, $failed failed"
exit [expr {[llength $unexpected] || [llength $broken] || $skipped ? 1 : 0}]
