set here [file dirname [file normalize [info script]]]

if {[llength $argv] > 1} {
    puts "usage: tclsh tests/all.tcl ?folder of .test files?"
    exit 1
}
set folder [expr {[llength $argv] ? [file normalize [lindex $argv 0]] : $here}]
if {![file isdirectory $folder]} {
    puts "ERROR: no folder $folder"
    exit 1
}

# KNOWN MISSES
# Read from the folder that is run, so that a case folder brings its own list.
proc read_misses {path} {
    set misses {}
    if {![file exists $path]} { return $misses }
    set fh [open $path]
    set number 0
    foreach line [split [read $fh] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        if {![regexp {^(?:\{([^{}]+)\}|([^\s{}]+))\s+\S} $line -> braced plain]} {
            close $fh
            puts "ERROR: $path:$number: a miss needs a name and a reason: $line"
            exit 1
        }
        lappend misses [expr {$braced ne "" ? $braced : $plain}]
    }
    close $fh
    return $misses
}

# FAILED NAMES
# tcltest opens a failure with "==== NAME DESCRIPTION FAILED" and closes it with
# "==== NAME FAILED" and a blank line. A name can hold spaces, so it is taken from
# the closing line whose text starts the opening line.
proc failed_names {output} {
    set lines [split $output \n]
    set count [llength $lines]
    set names {}
    for {set open 0} {$open < $count} {incr open} {
        if {![regexp {^==== (.+) FAILED$} [lindex $lines $open] -> opening]} continue
        for {set close [expr {$open + 1}]} {$close < $count} {incr close} {
            if {[regexp {^==== (.+) FAILED$} [lindex $lines $close] -> name]
                    && [string first "$name " "$opening "] == 0
                    && [lindex $lines $close+1] eq ""} {
                lappend names $name
                set open $close
                break
            }
        }
    }
    return $names
}

set misses [read_misses [file join $folder misses]]
set label [file join [file tail $folder] misses]

set files [lsort [glob -nocomplain -directory $folder *.test]]
if {![llength $files]} {
    puts "ERROR: no test files in $folder"
    exit 1
}

# RUN EACH FILE
set passed 0
set failed 0
set skipped 0
set known {}
set unexpected {}
set problems {}
foreach file $files {
    set tail [file tail $file]

    # exit status
    if {[catch {exec [info nameofexecutable] $file 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process detail
        switch -- $kind {
            CHILDSTATUS {
                regsub {\n?child process exited abnormally$} $output {} output
                lappend problems "$tail exited with status $detail"
            }
            CHILDKILLED {
                regsub {\n?child killed: [^\n]*$} $output {} output
                lappend problems "$tail was killed by $detail"
            }
            default {
                lappend problems "$tail could not run: $output"
            }
        }
    }
    puts $output

    # summary
    set summaries [regexp -all -inline -line \
        {^[^\t]*:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} $output]
    if {![llength $summaries]} {
        lappend problems "$tail printed no tcltest summary"
        continue
    }
    set counted 0
    foreach {-> total pass skip fail} $summaries {
        incr passed $pass
        incr skipped $skip
        incr failed $fail
        incr counted $fail
        if {$skip} {
            lappend problems "$tail skipped $skip of $total tests"
        }
    }

    # every counted failure by name
    set names [failed_names $output]
    if {[llength $names] != $counted} {
        lappend problems "$tail counts $counted failed but names [llength $names]"
    }
    foreach name $names {
        if {$name in $misses} {
            lappend known $name
        } else {
            lappend unexpected $name $tail
        }
    }
}

# REPORT
puts ""
foreach name $known { puts "known miss ($label): $name" }
foreach name $misses {
    if {$name ni $known} { puts "listed miss that did not fail: $name" }
}
foreach {name tail} $unexpected { puts "FAILED: $name ($tail)" }
foreach problem $problems { puts "ERROR: $problem" }
puts "tcltest: $passed passed, $failed failed, $skipped skipped"
exit [expr {[llength $unexpected] || [llength $problems] ? 1 : 0}]
