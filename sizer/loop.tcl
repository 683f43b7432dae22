namespace eval sizer::loop {
    variable least 20                           ;# frequency points of a loop-gain file
    variable successive {mp m13}                ;# breaks of the successive loop closure
    variable compared {vfb}                     ;# breaks printed beside them
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
}

# LOOP-GAIN FILE
# Written by ngspice's wrdata with wr_singlescale and wr_vecnames: the frequency,
# then the real and imaginary parts of each loop gain, named loop_BREAK. Returns a
# dict of the frequencies (hz) and each break's gains as {re im} pairs.
proc sizer::loop::read {path} {
    variable least
    variable number
    if {![file readable $path]} {
        error "loop-gain file not found: $path"
    }
    set fh [open $path]
    set lines [split [::read $fh] \n]
    close $fh

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "frequency" || [llength $names] < 3 || [llength $names] % 2 == 0} {
        error "$path: header is \"$names\", not the frequency and pairs of loop_NAME"
    }
    set breaks {}
    foreach {real imaginary} [lrange $names 1 end] {
        if {$real ne $imaginary || ![regexp {^loop_([a-z0-9]+)$} $real -> name] || $name in $breaks} {
            error "$path: header is \"$names\", not the frequency and pairs of loop_NAME"
        }
        lappend breaks $name
    }

    set result [dict create hz {}]
    foreach name $breaks { dict set result $name {} }
    set line 1
    foreach row [lrange $lines 1 end] {
        incr line
        set words [regexp -all -inline {\S+} $row]
        if {![llength $words]} continue
        if {[llength $words] != [llength $names] || [llength [lsearch -all -not -regexp $words $number]]} {
            error "$path:$line: garbled row: [string trim $row]"
        }
        set hz [lindex $words 0]
        if {$hz <= 0 || ([llength [dict get $result hz]] && $hz <= [lindex [dict get $result hz] end])} {
            error "$path:$line: frequency does not increase from zero"
        }
        dict lappend result hz $hz
        foreach name $breaks {real imaginary} [lrange $words 1 end] {
            dict lappend result $name [list $real $imaginary]
        }
    }
    if {[llength [dict get $result hz]] < $least} {
        error "$path: [llength [dict get $result hz]] frequencies, at least $least needed"
    }
    return $result
}

# MAGNITUDE AND PHASE
# The phase in degrees is unwrapped from its principal value at the first
# frequency where the gain is at 0 dB or more (the lowest frequency where it never
# is), forward and back from there, so that a loop whose phase passes -180 degrees
# above 0 dB reads below it. Where the gain is below 0 dB at the lowest frequencies,
# its phase there can turn through -180 degrees without any effect on the loop (the
# loop around MP with the helper diode at 1 Hz to 100 Hz, near -120 dB); unwrapped
# from the lowest frequency, it would read a whole turn down. A gain of exactly zero
# has no phase. ngspice gives it where a loop is far below 0 dB (the loop around MP
# of a design without Cm, near 1e-13): it reads as a floor of -400 dB with the phase
# before it, and fails where a gain at 0 dB or more follows, whose phase would be
# unwrapped across it.
proc sizer::loop::polar {gains} {
    set pi [expr {acos(-1)}]
    set magnitudes [lmap gain $gains {
        lassign $gain real imaginary
        expr {hypot($real, $imaginary)}
    }]
    set top -1
    set first -1
    foreach magnitude $magnitudes index [lsearch -all $magnitudes *] {
        if {$magnitude >= 1} {
            set top $index
            if {$first < 0} { set first $index }
        }
    }
    set anchor [expr {$first < 0 ? 0 : $first}]
    set decibels {}
    set principal {}
    foreach gain $gains magnitude $magnitudes index [lsearch -all $magnitudes *] {
        lassign $gain real imaginary
        if {$magnitude == 0} {
            if {$index < $top} {
                error "the loop gain is zero at a frequency below one where it is at 0 dB or more, so the phase there is undefined"
            }
            lappend decibels -400.0
            lappend principal ""
            continue
        }
        lappend decibels [expr {20 * log10($magnitude)}]
        lappend principal [expr {atan2($imaginary, $real) * 180 / $pi}]
    }
    set phases $principal
    if {[lindex $phases $anchor] eq ""} {
        lset phases $anchor 0.0
    }
    for {set index [expr {$anchor + 1}]} {$index < [llength $phases]} {incr index} {
        set previous [lindex $phases $index-1]
        set phase [lindex $phases $index]
        if {$phase eq ""} {
            lset phases $index $previous
        } else {
            lset phases $index [expr {$phase + 360 * round(($previous - $phase) / 360.0)}]
        }
    }
    for {set index [expr {$anchor - 1}]} {$index >= 0} {incr index -1} {
        set next [lindex $phases $index+1]
        set phase [lindex $phases $index]
        lset phases $index [expr {$phase + 360 * round(($next - $phase) / 360.0)}]
    }
    list $decibels $phases
}

# Distance of a phase from the nearest odd multiple of 180 degrees.
proc sizer::loop::distance {phase} {
    set shifted [expr {$phase + 180}]
    expr {abs($shifted - 360 * round($shifted / 360.0))}
}

# Linear interpolation in the logarithm of frequency between points a and b, at
# the fraction where y runs from ya to yb through the target.
proc sizer::loop::between {hza hzb ya yb target} {
    set fraction [expr {($target - $ya) / double($yb - $ya)}]
    expr {$hza * pow(double($hzb) / $hza, $fraction)}
}

# MARGINS OF ONE LOOP
# The crossover is the last fall of the gain through 0 dB, and the phase margin is
# 180 degrees less the magnitude of the phase there, negative once the phase has
# passed an odd multiple of 180 degrees. The phase clearance is the least distance of
# the phase from an odd multiple of 180 degrees wherever the gain is at 0 dB or
# more below the crossover, and zero where the phase crosses one there. The gain
# margin is read at the first such crossing above the crossover, where there is
# one. A gain still at 0 dB or more at the highest frequency decides nothing and
# fails; a gain below 0 dB at every frequency returns "below 1".
proc sizer::loop::margins {hz gains} {
    if {[llength $hz] != [llength $gains] || [llength $hz] < 2} {
        error "[llength $hz] frequencies for [llength $gains] loop gains"
    }
    lassign [polar $gains] decibels phases
    set count [llength $hz]
    if {[lindex $decibels end] >= 0} {
        error "the loop gain is still [format %.1f [lindex $decibels end]] dB at [format %.3g [lindex $hz end]] Hz, the highest frequency"
    }
    set result [dict create dc_gain_db [lindex $decibels 0]]

    set last -1
    for {set index 0} {$index < $count - 1} {incr index} {
        if {[lindex $decibels $index] >= 0 && [lindex $decibels $index+1] < 0} {
            set last $index
        }
    }
    if {$last < 0} {
        dict set result below 1
        return $result
    }
    set crossover [between [lindex $hz $last] [lindex $hz $last+1] \
        [lindex $decibels $last] [lindex $decibels $last+1] 0]
    set fraction [expr {log($crossover / [lindex $hz $last]) / log([lindex $hz $last+1] / double([lindex $hz $last]))}]
    set phase [expr {[lindex $phases $last] + $fraction * ([lindex $phases $last+1] - [lindex $phases $last])}]
    dict set result crossover_hz $crossover
    dict set result pm_deg [expr {180 - abs($phase)}]

    # clearance over the points at 0 dB or more below the crossover, then the
    # crossover itself
    set clearance [distance $phase]
    set previous ""
    for {set index 0} {$index <= $last} {incr index} {
        if {[lindex $decibels $index] < 0} {
            set previous ""
            continue
        }
        set here [lindex $phases $index]
        set clearance [expr {min($clearance, [distance $here])}]
        if {$previous ne "" && [crosses $previous $here]} {
            set clearance 0.0
        }
        set previous $here
    }
    if {$previous ne "" && [crosses $previous $phase]} {
        set clearance 0.0
    }
    dict set result clearance_deg $clearance

    # gain margin, from the crossover upward
    set points [list [list 0.0 $phase]]
    for {set index [expr {$last + 1}]} {$index < $count} {incr index} {
        lappend points [list [lindex $decibels $index] [lindex $phases $index]]
    }
    foreach before [lrange $points 0 end-1] after [lrange $points 1 end] {
        lassign $before low_db low_phase
        lassign $after high_db high_phase
        if {[crosses $low_phase $high_phase]} {
            set odd [odd_between $low_phase $high_phase]
            set decibel [expr {$low_db + ($odd - $low_phase) / ($high_phase - $low_phase) * ($high_db - $low_db)}]
            dict set result gain_margin_db [expr {-$decibel}]
            break
        }
    }
    return $result
}

# Whether the phase passes an odd multiple of 180 degrees between two values.
proc sizer::loop::crosses {from to} {
    expr {floor(($from + 180) / 360.0) != floor(($to + 180) / 360.0)}
}

# The odd multiple of 180 degrees passed between two phases.
proc sizer::loop::odd_between {from to} {
    set high [expr {max($from, $to)}]
    expr {360 * floor(($high + 180) / 360.0) - 180}
}

# LOAD-STEP RECORDS
# What the records must resolve, from the loop gains of the successive closure:
# the fastest and slowest crossover, and the lowest frequency at which the gain is
# at 0 dB or more and the phase within 45 degrees of an odd multiple of 180
# degrees ("" where there is none).
proc sizer::loop::plan {loops margins} {
    variable successive
    set hz [dict get $loops hz]
    set crossovers {}
    set low ""
    foreach name $successive {
        if {![dict exists $margins $name crossover_hz]} continue
        lappend crossovers [dict get $margins $name crossover_hz]
        lassign [polar [dict get $loops $name]] decibels phases
        foreach at $hz decibel $decibels phase $phases {
            if {$decibel >= 0 && [distance $phase] <= 45 && ($low eq "" || $at < $low)} {
                set low $at
                break
            }
        }
    }
    if {![llength $crossovers]} {
        error "no loop of the successive closure crosses 0 dB"
    }
    dict create fast [tcl::mathfunc::max {*}$crossovers] slow [tcl::mathfunc::min {*}$crossovers] low $low
}

# One record: its largest time step, the edge of its load step (10 % to 90 % over
# 0.8) and its length after the step. Returns the waveform with step, edge and
# span added.
proc sizer::loop::record {path} {
    set waveform [sizer::ring::read $path]
    set times [dict get $waveform time]
    set load [dict get $waveform load]
    set largest 0
    foreach before [lrange $times 0 end-1] after [lrange $times 1 end] {
        set largest [expr {max($largest, $after - $before)}]
    }
    set initial [lindex $load 0]
    set final [lindex $load end]
    set marks {}
    foreach share {0.1 0.9} {
        set level [expr {$initial + $share * ($final - $initial)}]
        set at ""
        foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] i0 [lrange $load 0 end-1] i1 [lrange $load 1 end] {
            if {($i0 - $level) * ($i1 - $level) <= 0 && $i1 != $i0} {
                set at [expr {$t0 + ($level - $i0) / ($i1 - $i0) * ($t1 - $t0)}]
                break
            }
        }
        if {$at eq ""} {
            error "$path: the load current never steps"
        }
        lappend marks $at
    }
    if {[catch {sizer::ring::step_start $times $load} start]} {
        error "$path: $start"
    }
    dict set waveform step $largest
    dict set waveform edge [expr {([lindex $marks 1] - [lindex $marks 0]) / 0.8}]
    dict set waveform span [expr {[lindex $times end] - $start}]
    return $waveform
}

# The records that a plan needs, each {name step span}: the fastest and the slowest
# crossover each 20 periods with a time step of at most a hundredth of a period,
# and the lowest frequency near -180 degrees three periods.
proc sizer::loop::needs {plan} {
    set needs [list [list fastest crossover [expr {1 / (100 * [dict get $plan fast])}] [expr {20 / [dict get $plan fast]}]] \
        [list slowest crossover [expr {1 / (100 * [dict get $plan slow])}] [expr {20 / [dict get $plan slow]}]]]
    if {[dict get $plan low] ne ""} {
        lappend needs [list lowest frequency near -180 degrees [expr {1 / (100 * [dict get $plan low])}] \
            [expr {3 / [dict get $plan low]}]]
    }
    return $needs
}

# Every need met by some record, and every record's edge at most a quarter period
# at the fastest crossover; the tolerances take up rounding in the deck.
proc sizer::loop::check {plan records} {
    set edge [expr {1 / (4 * [dict get $plan fast])}]
    dict for {name waveform} $records {
        if {[dict get $waveform edge] > 1.01 * $edge} {
            error "$name: a load edge of [format %.3g [dict get $waveform edge]] s, more than [format %.3g $edge] s"
        }
    }
    foreach need [needs $plan] {
        set what [lrange $need 0 end-2]
        lassign [lrange $need end-1 end] step span
        set met 0
        dict for {name waveform} $records {
            if {[dict get $waveform step] <= 1.001 * $step && [dict get $waveform span] >= 0.999 * $span} {
                set met 1
            }
        }
        if {!$met} {
            error "no record holds the [join $what] for [format %.3g $span] s with a time step of at most [format %.3g $step] s"
        }
    }
}

# FIGURES OF A RUN
# The loop gains of loopgain.txt and the load-step records ringing.txt and, where
# the plan needs them, ringing_slow.txt and ringing_long.txt, in a run folder. Returns the figures as a
# list of names and values, and the notes. With records 0 the run has only its loop
# gains (a screening run of the sizer, record=0 in the deck), and only their
# figures are returned. With compare 0 the run has no break at vfb (vfb=0 in the
# deck, as the sizer runs it).
proc sizer::loop::figures {dir {records 1} {compare 1}} {
    variable successive
    variable compared
    if {!$compare} {
        set compared {}
    }
    set loops [read [file join $dir loopgain.txt]]
    set hz [dict get $loops hz]
    set margins [dict create]
    foreach name [concat $successive $compared] {
        if {![dict exists $loops $name]} {
            error "[file join $dir loopgain.txt]: no loop_$name"
        }
        if {[catch {margins $hz [dict get $loops $name]} result]} {
            error "loop at the $name break: $result"
        }
        dict set margins $name $result
    }

    # successive closure: the lesser margin
    set figures {}
    set notes {}
    set least ""
    set clearance ""
    foreach name $successive {
        set margin [dict get $margins $name]
        if {[dict exists $margin below]} {
            lappend notes "the loop at the $name break stays below 0 dB"
            continue
        }
        lappend figures pm_${name}_deg [dict get $margin pm_deg] crossover_${name}_hz [dict get $margin crossover_hz] \
            clearance_${name}_deg [dict get $margin clearance_deg] dc_gain_${name}_db [dict get $margin dc_gain_db]
        if {$least eq "" || [dict get $margin pm_deg] < [dict get $margins $least pm_deg]} {
            set least $name
        }
        if {$clearance eq "" || [dict get $margin clearance_deg] < $clearance} {
            set clearance [dict get $margin clearance_deg]
        }
    }
    if {$least eq ""} {
        error "no loop of the successive closure crosses 0 dB"
    }
    lappend figures pm_deg [dict get $margins $least pm_deg] crossover_hz [dict get $margins $least crossover_hz] \
        phase_clearance_deg $clearance dc_gain_db [dict get $margins [lindex $successive end] dc_gain_db]
    if {[dict exists $margins $least gain_margin_db]} {
        lappend figures gain_margin_db [dict get $margins $least gain_margin_db]
    }
    foreach name $compared {
        set margin [dict get $margins $name]
        if {[dict exists $margin below]} {
            lappend notes "the loop at the $name break stays below 0 dB"
            continue
        }
        lappend figures pm_${name}_deg [dict get $margin pm_deg] crossover_${name}_hz [dict get $margin crossover_hz] \
            dc_gain_${name}_db [dict get $margin dc_gain_db]
    }

    if {!$records} {
        return [list $figures $notes]
    }

    # load steps: every record is read, and the longest must end settled
    set plan [plan $loops $margins]
    set records [dict create]
    foreach name {ringing.txt ringing_slow.txt ringing_long.txt} {
        set path [file join $dir $name]
        if {$name eq "ringing.txt" || [file exists $path]} {
            dict set records $name [record $path]
        }
    }
    check $plan $records
    set longest ""
    dict for {name waveform} $records {
        if {$longest eq "" || [dict get $waveform span] > [dict get $records $longest span]} {
            set longest $name
        }
    }
    set ratio ""
    set swing ""
    dict for {name waveform} $records {
        if {[catch {sizer::ring::from_waveform $waveform [expr {$name eq $longest}]} result options]} {
            set code [dict get $options -errorcode]
            if {[lrange $code 0 1] ne {RING UNSETTLED}} {
                error "[file join $dir $name]: $result"
            }
            lappend notes "$name: $result"
            set swing [lindex $code 2]
        } elseif {$ratio eq "" || [dict get $result ratio] > $ratio} {
            set ratio [dict get $result ratio]
            set ring_hz [dict get $result hz]
        }
    }
    if {$swing ne ""} {
        lappend figures ring_unsettled_mv [expr {$swing * 1e3}]
    } else {
        lappend figures ring_ratio $ratio ring_hz $ring_hz
    }
    list $figures $notes
}
