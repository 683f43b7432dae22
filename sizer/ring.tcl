namespace eval sizer::ring {
    variable header {time v(vout) i(vsense)}
    variable least 20                           ;# rows of a file, and samples after the step
    variable tolerance 0.002                    ;# of the excursion, before a reversal counts
    variable significant 0.1                    ;# of the largest swing, to be paired
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
}

# WAVEFORM FILE
# Written by ngspice's wrdata with wr_singlescale and wr_vecnames set.
proc sizer::ring::read {path} {
    variable header
    variable least
    variable number
    if {![file readable $path]} {
        error "waveform not found: $path"
    }
    set fh [open $path]
    set lines [split [::read $fh] \n]
    close $fh

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$names ne $header} {
        error "$path: header is \"$names\", not \"$header\""
    }

    set time {}
    set vout {}
    set load {}
    set line 1
    foreach row [lrange $lines 1 end] {
        incr line
        set words [regexp -all -inline {\S+} $row]
        if {![llength $words]} continue
        if {[llength $words] != 3 || [llength [lsearch -all -not -regexp $words $number]]} {
            error "$path:$line: garbled row: [string trim $row]"
        }
        lassign $words at volts amps
        if {[llength $time] && $at <= [lindex $time end]} {
            error "$path:$line: time does not increase"
        }
        lappend time $at
        lappend vout $volts
        lappend load $amps
    }
    if {[llength $time] < $least} {
        error "$path: [llength $time] rows, at least $least needed"
    }
    dict create time $time vout $vout load $load
}

# LOAD STEP
# The step is found where the current first leaves its initial value by half the
# step, and has finished once it is within 1 % of the step of its final value.
proc sizer::ring::step_start {times load} {
    set initial [lindex $load 0]
    set step [expr {[lindex $load end] - $initial}]
    set scale [expr {max(abs($initial), abs([lindex $load end]))}]
    if {$step == 0 || abs($step) <= 1e-6 * $scale} {
        error "the load current never steps"
    }

    set half -1
    set index 0
    foreach amps $load {
        set moved [expr {($amps - $initial) / $step}]
        if {$half < 0 && $moved >= 0.5} {
            set half $index
        }
        if {$half >= 0 && abs(1 - $moved) <= 0.01} {
            return [lindex $times $index]
        }
        incr index
    }
    error "the load current never settles after its step"
}

# RINGING RATIO
# Extrema of the zig-zag: one is confirmed once the waveform has turned back from
# it by more than the tolerance. The last leg runs to the pending extremum, which
# the waveform never left by the tolerance.
proc sizer::ring::extrema {values tolerance} {
    set start [lindex $values 0]
    set points {0}
    set direction 0
    set extreme 0
    set index 0
    foreach value $values {
        if {$direction == 0} {
            if {abs($value - $start) > $tolerance} {
                set direction [expr {$value > $start ? 1 : -1}]
                set extreme $index
            }
        } elseif {($value - [lindex $values $extreme]) * $direction > 0} {
            set extreme $index
        } elseif {([lindex $values $extreme] - $value) * $direction > $tolerance} {
            lappend points $extreme
            set direction [expr {-$direction}]
            set extreme $index
        }
        incr index
    }
    lappend points $extreme
}

# Greatest s(k+2)/s(k) over the swings s between successive points, with swings
# below the tolerance bounded by it. Unless $settle is 0, the record must end
# settled, or it ends before the pairs that it lacks could be read. The first swing starts at the first sample,
# which is no extremum: a load step leaves the output at full slew, and pairing
# that swing would read a damped sinusoid at d(1 + d) in place of d^2. It is
# paired only when no later swing reaches the significant share of the largest.
proc sizer::ring::ratio {times values {settle 1}} {
    variable least
    variable tolerance
    variable significant
    set count [llength $values]
    if {$count < $least || [llength $times] != $count} {
        error "$count samples of the response, at least $least needed"
    }
    set excursion [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    if {$excursion <= 0} {
        error "the response does not move"
    }
    set band [expr {$tolerance * $excursion}]
    set points [extrema $values $band]

    # the record must end settled
    set last [lindex $times end]
    set window [expr {0.1 * ($last - [lindex $times 0])}]
    set confirmed [lrange $points 1 end-1]
    if {[llength $confirmed] > 1} {
        set spacing [expr {([lindex $times [lindex $confirmed end]] - [lindex $times [lindex $confirmed 0]]) \
            / ([llength $confirmed] - 1)}]
        set window [expr {max($window, 2 * $spacing)}]
    }
    set tail {}
    foreach at $times value $values {
        if {$at >= $last - $window} { lappend tail $value }
    }
    set swing [expr {[tcl::mathfunc::max {*}$tail] - [tcl::mathfunc::min {*}$tail]}]
    if {$settle && $swing > $band} {
        return -code error -errorcode [list RING UNSETTLED $swing] \
            "the response still moves by more than [format %.3g $band] at the end of the record\
            ([format %.3g $swing] peak to peak over the last [format %.3g $window] s)"
    }

    # swings
    set swings {}
    foreach from [lrange $points 0 end-1] to [lrange $points 1 end] {
        lappend swings [expr {abs([lindex $values $to] - [lindex $values $from])}]
    }
    set total [llength $swings]
    if {![llength $confirmed]} {
        return [dict create ratio 0 hz 0 swings $total]
    }

    # pairs
    set largest [tcl::mathfunc::max {*}$swings]
    set firsts {}
    for {set k 1} {$k < $total} {incr k} {
        if {[lindex $swings $k] >= $significant * $largest} { lappend firsts $k }
    }
    if {![llength $firsts]} {
        set firsts 0
    }
    set ratio -1
    foreach k $firsts {
        set later [expr {$k + 2 < $total ? [lindex $swings $k+2] : $band}]
        set value [expr {$later / [lindex $swings $k]}]
        if {$value > $ratio} {
            set ratio $value
            set chosen $k
        }
    }

    # frequency from the extrema of the chosen pair
    set used [lrange $points [expr {max(1, $chosen)}] [expr {$chosen + 3}]]
    set hz 0
    if {[llength $used] > 1} {
        set spacing [expr {([lindex $times [lindex $used end]] - [lindex $times [lindex $used 0]]) \
            / ([llength $used] - 1)}]
        set hz [expr {1 / (2 * $spacing)}]
    }
    dict create ratio $ratio hz $hz swings $total
}

# SECOND-ORDER LOOP
# Ratio of T(s) = wn^2 / (s (s + 2 zeta wn)) closed, at a given phase margin. The
# margin reaches 76.3 degrees at zeta = 1, where the ringing stops.
proc sizer::ring::margin {zeta} {
    set root [expr {sqrt(sqrt(1 + 4 * $zeta ** 4) - 2 * $zeta ** 2)}]
    expr {atan(2 * $zeta / $root) * 180 / acos(-1)}
}

proc sizer::ring::ratio_at_pm {pm} {
    if {![string is double -strict $pm] || $pm <= 0 || $pm >= [margin 1.0]} {
        error "phase margin $pm is outside 0 to [format %.2f [margin 1.0]] degrees, where zeta < 1"
    }
    set low 0.0
    set high 1.0
    for {set step 0} {$step < 100} {incr step} {
        set zeta [expr {($low + $high) / 2}]
        if {[margin $zeta] < $pm} {
            set low $zeta
        } else {
            set high $zeta
        }
    }
    set zeta [expr {($low + $high) / 2}]
    expr {exp(-2 * acos(-1) * $zeta / sqrt(1 - $zeta ** 2))}
}

# FROM A BENCH
# The ratio of a waveform after its load step. An error keeps its code, so that a
# response that has not settled can be told from a broken record.
proc sizer::ring::from_waveform {waveform {settle 1}} {
    set times [dict get $waveform time]
    set start [step_start $times [dict get $waveform load]]
    set after {}
    set values {}
    foreach at $times volts [dict get $waveform vout] {
        if {$at >= $start} {
            lappend after $at
            lappend values $volts
        }
    }
    ratio $after $values $settle
}

proc sizer::ring::from_file {path} {
    set waveform [read $path]
    if {[catch {from_waveform $waveform} result options]} {
        return -code error -errorcode [dict get $options -errorcode] "$path: $result"
    }
    return $result
}
