source [file join [file dirname [info script]] common.tcl]

# THE LOAD STEP'S FIGURES
# A made-up record: 1.5 V settled, a dip after the step up at 20 us that recovers,
# a rise after the step down at 100 us that recovers, sampled every 0.5 us.
proc record {dip rise {tail 1.5}} {
    set times {}
    set values {}
    for {set k 0} {$k <= 360} {incr k} {
        set t [expr {$k * 0.5e-6}]
        set v 1.5
        # the dip: 5 us deep, back by 30 us; the rise the same after 100 us
        if {$t > 20e-6 && $t <= 30e-6} { set v [expr {1.5 - $dip}] }
        if {$t > 100e-6 && $t <= 110e-6} { set v [expr {1.5 + $rise}] }
        # and from 176 us the tail value, which a record that has not settled moves
        if {$t > 176e-6} { set v $tail }
        lappend times $t
        lappend values $v
    }
    list $times $values
}

test step-hand {undershoot, overshoot and the times to settle within 1 %} -body {
    lassign [record 0.04 0.07] times values
    set f [sizer::step::figures $times $values 20e-6 100e-6 180e-6 0.01]
    list [format %.3f [dict get $f undershoot]] [format %.3f [dict get $f overshoot]] \
        [format %.1f [expr {[dict get $f settle_up] * 1e6}]] [format %.1f [expr {[dict get $f settle_down] * 1e6}]] \
        [dict get $f settled_up] [dict get $f settled_down]
} -result {0.040 0.070 10.0 10.0 1 1}

# 1 % of 1.5 V is 15 mV: a dip of 14.9 mV never leaves the band, one of 15.1 mV does
test step-band-edge {a dip just inside the band settles at once, one just outside does not} -body {
    lassign [record 0.0149 0.0] times values
    set inside [dict get [sizer::step::figures $times $values 20e-6 100e-6 180e-6 0.01] settle_up]
    lassign [record 0.0151 0.0] times values
    set outside [dict get [sizer::step::figures $times $values 20e-6 100e-6 180e-6 0.01] settle_up]
    list [format %.1f [expr {$inside * 1e6}]] [format %.1f [expr {$outside * 1e6}]]
} -result {0.0 10.0}

test step-unsettled {a record still out of the band at its end has not settled} -body {
    lassign [record 0.04 0.07 1.6] times values
    set f [sizer::step::figures $times $values 20e-6 100e-6 180e-6 0.01]
    list [dict get $f settled_up] [dict get $f settled_down]
} -result {1 0}

proc write_record {name text} {
    set path [file join [scratch step_$name] loadstep.txt]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

test step-read {a record reads back} -body {
    lassign [sizer::step::read [write_record good " 0.0 1.5\n 1e-9 1.49\n"]] times values
    list $times $values
} -result {{0.0 1e-9} {1.5 1.49}}

test step-read-garbled {a line of one column fails} -body {
    sizer::step::read [write_record garbled "0.0 1.5\n1e-9\n"]
} -returnCodes error -match glob -result "*:2: garbled line*"

test step-read-order {time that does not rise fails} -body {
    sizer::step::read [write_record order "0.0 1.5\n1e-9 1.5\n1e-9 1.4\n"]
} -returnCodes error -match glob -result "*:3: time does not rise*"

test step-read-missing {a missing record fails} -body {
    sizer::step::read [file join $root build tests no_such loadstep.txt]
} -returnCodes error -match glob -result "no load-step record*"

test step-outside {an edge past the record's end fails} -body {
    lassign [record 0.04 0.07] times values
    sizer::step::figures $times $values 20e-6 100e-6 200e-6 0.01
} -returnCodes error -match glob -result "time 0.0002 is outside the record"

test step-bin-missing {the post script fails on a folder without its record} -body {
    exec tclsh [file join $root bin loadstep] [scratch step_empty]
} -returnCodes error -match glob -result "loadstep: no load-step record*"

cleanupTests
