namespace eval sizer::stability {}

# BENCH DECKS
# The testbench of xschem/bench netlisted for the kit into a folder.
proc sizer::stability::bench {kit name folder} {
    set path [file join $folder $name.spice]
    set code [catch {exec bash [file join $sizer::root bin netlist] \
        [file join $sizer::root xschem bench $name.sch] $path bench $kit} message]
    if {$code} {
        error "netlist of bench $name failed: $message"
    }
    return $path
}

# A bench deck with the models of a corner, the regulator's netlist and the row's
# values. The values follow the bench's own defaults, because ngspice keeps the last
# .param of a name.
proc sizer::stability::deck {kit corner bench netlist values} {
    set fh [open $bench]
    set lines [split [string trimright [read $fh]] \n]
    close $fh
    if {[lindex $lines end] ne ".end"} {
        error "$bench: the deck does not end with .end"
    }
    set body [lrange $lines 1 end-1]
    set params [dict merge [dict create vdd [dict get $corner vdd]] [dict get $corner params] $values]
    set deck [list "* [file rootname [file tail $bench]] at [dict get $corner name]" \
        {*}[split [sizer::kit::models $kit $corner] \n] ".temp [dict get $corner temp]" \
        ".include $netlist" {*}$body]
    dict for {name value} $params {
        lappend deck ".param $name=$value"
    }
    lappend deck .end
    return [join $deck \n]\n
}

# The corner with the kit's lowest MIM, which gives the least Cc of every unit count.
proc sizer::stability::low_cap {kit corner} {
    dict set corner cap [lindex [sizer::kit::get $kit passives] 0]
}

# FIGURES
# The "name = value" lines that a bench prints, one value for each of $names. An
# ngspice error, an empty or garbled value and a missing name fail.
proc sizer::stability::figures {text names where} {
    set found [dict create]
    sizer::spice::errors $text $where
    foreach line [split $text \n] {
        if {![regexp {^\s*([a-z_0-9]+)\s*=(.*)$} $line -> name value]} continue
        if {$name ni $names} continue
        set value [string trim $value]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$where: garbled figure line: $line"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$where: figure $name missing"
        }
    }
    return $found
}

# SWEEP
# Unit counts of Cc from the least to the most of the choices, in steps.
proc sizer::stability::counts {choices} {
    set least [dict get $choices cc_least]
    set most [dict get $choices cc_most]
    set step [dict get $choices cc_step]
    if {$least != int($least) || $most != int($most) || $step != int($step) || $least < 1 || $step < 1 || $most < $least} {
        error "the Cc counts run from a whole cc_least of at least 1 to a whole cc_most in whole steps: $least, $most, $step"
    }
    set counts {}
    for {set count [expr {int($least)}]} {$count <= $most} {incr count [expr {int($step)}]} {
        lappend counts $count
    }
    return $counts
}

# Loop gain, by successive closure, and ringing at the light load with each output
# capacitance of the phase-margin rows, and PSR at the psr_10k row's load, on every
# corner with the low MIM, for each count of Cc units. Returns a list of records,
# one a count, corner and load: count corner bench iload cload, and for the
# loop-gain bench pm crossover dc_gain clearance with ratio ring_hz or unsettled
# (the swing at the end of a record, in V), for the PSR bench psr; or failed with
# the reason.
proc sizer::stability::sweep {kit params counts work jobs} {
    set limits [sizer::limits::path $kit]
    set light [lindex [sizer::limits::kit_loads $kit] 0]
    set cloads [list [sizer::limits::spec_at $limits phase_margin cload] \
        [sizer::limits::spec_at $limits phase_margin_10pf cload]]
    set psr_load [sizer::limits::spec_at $limits psr_10k iload]
    set psr_cload [sizer::limits::spec_at $limits psr_10k cload]

    file mkdir $work
    set benches [dict create]
    foreach name {loopgain psr} {
        dict set benches $name [bench $kit $name [file join $work bench]]
    }

    set runs {}
    foreach count $counts {
        set folder [file join $work cc_$count]
        set netlist [sizer::size::cell_netlist $kit [dict replace $params cc_units $count] ldo_$kit \
            [file join $folder ldo_$kit.spice]]
        foreach name [sizer::limits::corner_names $kit] {
            set corner [low_cap $kit [sizer::limits::kit_corner $kit $name]]
            foreach cload $cloads {
                lappend runs [list $count $name loopgain [dict create iload $light cload $cload] $corner $netlist]
            }
            lappend runs [list $count $name psr [dict create iload $psr_load cload $psr_cload] $corner $netlist]
        }
    }
    set dirs {}
    foreach run $runs {
        lassign $run count name bench values corner netlist
        set dir [file join $work cc_$count ${bench}_${name}_[dict get $values iload]_[dict get $values cload]]
        file delete -force $dir
        sizer::spice::prepare $dir $kit [deck $kit $corner [dict get $benches $bench] $netlist $values]
        lappend dirs $dir
    }
    # SG13G2 at ss_cold found no operating point on some decks; such a point is
    # recorded as failed and fails its count
    set outputs [sizer::spice::run $dirs $jobs 1]

    set records {}
    foreach run $runs dir $dirs {
        lassign $run count name bench values
        set record [dict create count $count corner $name bench $bench \
            iload [dict get $values iload] cload [dict get $values cload]]
        set text [dict get $outputs $dir]
        if {[string match "*operating point could not be simulated*" $text]} {
            dict set record failed "no operating point"
            lappend records $record
            continue
        }
        switch -- $bench {
            loopgain {
                figures $text {} $dir
                if {[catch {sizer::loop::figures $dir} result]} {
                    dict set record failed $result
                } else {
                    lassign $result found
                    foreach {key name} {pm pm_deg crossover crossover_hz dc_gain dc_gain_db clearance phase_clearance_deg} {
                        dict set record $key [dict get $found $name]
                    }
                    if {[dict exists $found ring_ratio]} {
                        dict set record ratio [dict get $found ring_ratio]
                        dict set record ring_hz [dict get $found ring_hz]
                    } else {
                        dict set record unsettled [expr {[dict get $found ring_unsettled_mv] / 1e3}]
                    }
                }
            }
            psr {
                set found [figures $text {psr_10k_db psr_100k_db} $dir]
                dict set record psr [dict get $found psr_10k_db]
            }
        }
        lappend records $record
    }
    return $records
}

# CHOICE
# The least count whose every loop-gain record has at least $pm degrees and a
# settled ringing ratio of at most $ratio, or "" when none has.
proc sizer::stability::choose {records pm ratio} {
    set failed [dict create]
    set counts {}
    foreach record $records {
        set count [dict get $record count]
        if {$count ni $counts} { lappend counts $count }
        if {[dict exists $record failed]} {
            dict set failed $count 1
            continue
        }
        if {[dict get $record bench] eq "loopgain"} {
            if {!([dict get $record pm] >= $pm) || [dict exists $record unsettled] || !([dict get $record ratio] <= $ratio)} {
                dict set failed $count 1
            }
        }
    }
    set least ""
    foreach count $counts {
        if {![dict exists $failed $count] && ($least eq "" || $count < $least)} {
            set least $count
        }
    }
    return $least
}

# RECORD FILE
# One line a record, for the report of the sweep.
proc sizer::stability::save {path command records} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts $fh "# Cc sweep written by $command"
    foreach record $records {
        puts $fh [list {*}$record]
    }
    close $fh
}

proc sizer::stability::load {path} {
    if {![file readable $path]} {
        error "no record of the Cc sweep: $path"
    }
    set fh [open $path]
    set lines [split [read $fh] \n]
    close $fh
    set records {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq "" || [string match #* $line]} continue
        if {[catch {dict size $line}] || ![dict exists $line count] || ![dict exists $line bench]} {
            error "$path:$number: garbled record: $line"
        }
        lappend records $line
    }
    if {![llength $records]} {
        error "$path: no records"
    }
    return $records
}

# SUMMARY
# One line a count: the least phase margin, the greatest ringing ratio or the number
# of points that did not settle, and the worst PSR, each with its corner.
proc sizer::stability::summary {records} {
    set counts {}
    foreach record $records {
        set count [dict get $record count]
        if {$count ni $counts} { lappend counts $count }
    }
    set lines {}
    foreach count $counts {
        set pm {}
        set ratio {}
        set psr {}
        set unsettled 0
        set ringing 0
        set unconverged 0
        foreach record $records {
            if {[dict get $record count] != $count} continue
            set where "[dict get $record corner] [format %g [expr {[dict get $record cload] * 1e12}]] pF"
            if {[dict exists $record failed]} {
                incr unconverged
                continue
            }
            switch -- [dict get $record bench] {
                loopgain {
                    lappend pm [list [dict get $record pm] $where]
                    incr ringing
                    if {[dict exists $record unsettled]} {
                        incr unsettled
                    } else {
                        lappend ratio [list [dict get $record ratio] $where]
                    }
                }
                psr { lappend psr [list [dict get $record psr] [dict get $record corner]] }
            }
        }
        set line [format "  %2d units: least phase margin %s" $count [extreme $pm least "%.1f deg"]]
        if {$unsettled} {
            append line ", ringing unsettled at $unsettled of $ringing points"
        }
        if {[llength $ratio]} {
            append line ", greatest settled ringing ratio [extreme $ratio greatest %.4f]"
        }
        append line ", worst PSR at 10 kHz [extreme $psr greatest "%.1f dB"]"
        if {$unconverged} {
            append line ", failed at $unconverged runs"
        }
        lappend lines $line
    }
    return $lines
}

# The least or greatest of {value where} pairs, written with its place.
proc sizer::stability::extreme {pairs which format} {
    if {![llength $pairs]} { return "none" }
    set pick [sizer::size::$which $pairs 0]
    return "[format $format [lindex $pick 0]] ([lindex $pick 1])"
}

# TABLE
# One line a count and corner: phase margin and ringing with each output
# capacitance, and the PSR at 10 kHz.
proc sizer::stability::table {records} {
    set keys {}
    set cells [dict create]
    set cloads {}
    foreach record $records {
        set key [list [dict get $record count] [dict get $record corner]]
        if {$key ni $keys} { lappend keys $key }
        set cload [dict get $record cload]
        set bench [dict get $record bench]
        if {$bench eq "loopgain" && $cload ni $cloads} { lappend cloads $cload }
        if {[dict exists $record failed]} {
            set failure [expr {[string match "no operating point*" [dict get $record failed]] ? "no op" : "failed"}]
            if {$bench eq "psr"} {
                dict set cells $key psr $failure
            } else {
                dict set cells $key pm_$cload $failure
                dict set cells $key ring_$cload $failure
            }
            continue
        }
        switch -- $bench {
            loopgain {
                dict set cells $key pm_$cload [format %.1f [dict get $record pm]]
                if {[dict exists $record unsettled]} {
                    dict set cells $key ring_$cload unsettled
                } else {
                    dict set cells $key ring_$cload [format %.4f [dict get $record ratio]]
                }
            }
            psr { dict set cells $key psr [format %.1f [dict get $record psr]] }
        }
    }
    set head "| Cc units | Corner |"
    set rule "|---|---|"
    foreach cload $cloads {
        set pf [format %g [expr {$cload * 1e12}]]
        append head " PM, $pf pF (deg) | Ringing, $pf pF |"
        append rule "---|---|"
    }
    append head " PSR at 10 kHz, 10 mA (dB) |"
    append rule "---|"
    set lines [list $head $rule]
    foreach key $keys {
        set line "| [join $key { | }] |"
        foreach cload $cloads {
            foreach name [list pm_$cload ring_$cload] {
                append line " [cell $cells $key $name] |"
            }
        }
        append line " [cell $cells $key psr] |"
        lappend lines $line
    }
    join $lines \n
}

proc sizer::stability::cell {cells key name} {
    if {[dict exists $cells $key $name]} {
        return [dict get $cells $key $name]
    }
    return ""
}
