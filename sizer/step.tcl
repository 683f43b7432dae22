namespace eval sizer::step {}

# LOAD STEP
# The record of the loadstep bench: time and vout, two columns a line, as ngspice's
# wrdata writes one vector. Fewer than two points, a garbled line or time that does
# not rise fails.
proc sizer::step::read {path} {
    if {![file readable $path]} {
        error "no load-step record: $path"
    }
    set fh [open $path]
    set lines [split [::read $fh] \n]
    close $fh
    set times {}
    set values {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]] || ![string is double -strict [lindex $line 1]]} {
            error "$path:$number: garbled line: $line"
        }
        lassign $line time value
        if {[llength $times] && $time <= [lindex $times end]} {
            error "$path:$number: time does not rise: $time"
        }
        lappend times $time
        lappend values $value
    }
    if {[llength $times] < 2} {
        error "$path: fewer than two points"
    }
    list $times $values
}

# The value at time $at, linear between the points about it.
proc sizer::step::at {times values at} {
    # a time a hair past either end (the sum of ngspice's steps) is that end
    set slack [expr {1e-9 * ([lindex $times end] - [lindex $times 0])}]
    if {$at < [lindex $times 0] - $slack || $at > [lindex $times end] + $slack} {
        error [format "time %g is outside the record" $at]
    }
    if {$at >= [lindex $times end]} { return [lindex $values end] }
    if {$at <= [lindex $times 0]} { return [lindex $values 0] }
    set previous 0
    foreach time $times value $values index [lsearch -all $times *] {
        if {$time >= $at} {
            if {$index == 0 || $time == $at} { return $value }
            set t0 [lindex $times $index-1]
            set v0 [lindex $values $index-1]
            return [expr {$v0 + ($value - $v0) * ($at - $t0) / ($time - $t0)}]
        }
    }
}

# Figures of a step up at $up and down at $down (the start of each 1 us edge), with
# the record ending at $end: the undershoot below the output settled before the step
# up, the overshoot above the output settled before the step down, each in volts,
# and after each edge the time, from the edge's start, after which vout stays
# within $band (a fraction) of the value it settles to (at the next edge or the
# end). A record whose last point outside the band falls in the last tenth of that
# window has not settled in it: settled is 0 for it.
proc sizer::step::figures {times values up down end band} {
    set before_up [at $times $values $up]
    set before_down [at $times $values $down]
    set final [at $times $values $end]
    set low $before_up
    set high $before_down
    foreach time $times value $values {
        if {$time > $up && $time <= $down} { set low [expr {min($low, $value)}] }
        if {$time > $down && $time <= $end} { set high [expr {max($high, $value)}] }
    }
    set result [dict create undershoot [expr {$before_up - $low}] overshoot [expr {$high - $before_down}]]
    foreach {name from to settled} [list up $up $down $before_down down $down $end $final] {
        set last $from
        foreach time $times value $values {
            if {$time <= $from || $time > $to} continue
            if {abs($value - $settled) > $band * abs($settled)} {
                set last $time
            }
        }
        dict set result settle_$name [expr {$last - $from}]
        dict set result settled_$name [expr {$last < $to - ($to - $from) / 10.0}]
    }
    return $result
}
