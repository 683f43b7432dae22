source [file join [file dirname [info script]] common.tcl]

set cases [file join $root tests cases loop]
set pi [expr {acos(-1)}]

# COMPLEX ARITHMETIC
proc complex_mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc complex_div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set scale [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $scale}] [expr {($ai * $br - $ar * $bi) / $scale}]
}

proc complex_arg {value} {
    expr {atan2([lindex $value 1], [lindex $value 0])}
}

proc magnitude {value} {
    expr {hypot([lindex $value 0], [lindex $value 1])}
}

# ANALYTIC LOOPS
# gain * prod(1 + jf/zero) / prod(1 + jf/pole) at one frequency.
proc loop_at {gain poles zeros hz} {
    set value [list [expr {double($gain)}] 0.0]
    foreach pole $poles {
        set value [complex_div $value [list 1.0 [expr {$hz / $pole}]]]
    }
    foreach zero $zeros {
        set value [complex_mul $value [list 1.0 [expr {$hz / $zero}]]]
    }
    return $value
}

# The bench's grid: 40 points a decade from 1 Hz to 10 GHz.
proc grid {} {
    set hz {}
    for {set step 0} {$step <= 400} {incr step} {
        lappend hz [expr {10 ** ($step / 40.0)}]
    }
    return $hz
}

proc sweep {gain poles {zeros {}}} {
    lmap hz [grid] {loop_at $gain $poles $zeros $hz}
}

proc margins {gain poles {zeros {}}} {
    sizer::loop::margins [grid] [sweep $gain $poles $zeros]
}

# Where the unwrapped phase of a loop first reaches -180 degrees.
proc phase_crossing {hz gains} {
    lassign [sizer::loop::polar $gains] decibels phases
    foreach low [lrange $hz 0 end-1] high [lrange $hz 1 end] before [lrange $phases 0 end-1] after [lrange $phases 1 end] {
        if {$before > -180 && $after <= -180} {
            return [sizer::loop::between $low $high $before $after -180]
        }
    }
    return ""
}

# HAND VALUES
# two poles: T = 1000 / ((1 + jf/1k)(1 + jf/1M)) is 0 dB at 786.2 kHz, where the
# phase is -89.93 - 38.17 = -128.10 degrees, a margin of 51.90 degrees.
# three poles: a third at 5 MHz gives 0 dB at 779.3 kHz and 43.28 degrees; the
# phase is -180 degrees at 2.237 MHz, where the gain is -15.57 dB.
# past: 1e4 with poles at 1 kHz, 100 kHz and 1 MHz reaches -180 degrees at 318 kHz
# with 19.1 dB left, and crosses 0 dB at 866.5 kHz with -214.26 degrees.
# conditional: 2.025e6 (1 + jf/45k)^2 / ((1 + jf/100)^2 (1 + jf/200k)) is nearest
# -180 degrees at 2.25 kHz, at -169.83 degrees with 72 dB, and crosses 0 dB at
# 1.991 MHz with 93.15 degrees.
set two_pole {1000 {1e3 1e6}}
set three_pole {1000 {1e3 1e6 5e6}}
set past {1e4 {1e3 1e5 1e6}}
set conditional {2.025e6 {100 100 200e3} {45e3 45e3}}

# LOOP-GAIN FILE
test loop-read {the frequencies and the pairs of each break} -body {
    set loops [sizer::loop::read [file join $cases loopgain.txt]]
    list [lsort [dict keys $loops]] [llength [dict get $loops hz]] [lindex [dict get $loops m13] 0]
} -result {{hz m13 mp vfb} 21 {9.99998999e+02 -1.00099900e+00}}

test loop-read-missing {a missing file fails} -body {
    sizer::loop::read [file join $cases no_such.txt]
} -returnCodes error -match glob -result {loop-gain file not found: *no_such.txt}

test loop-read-garbled {a row short of one column fails} -body {
    sizer::loop::read [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt:9: garbled row: 5.62341325e+01*}

test loop-read-header {magnitudes in place of the pairs fail} -body {
    sizer::loop::read [file join $cases header.txt]
} -returnCodes error -match glob -result {*header is "frequency loop_mp loop_m13 loop_vfb", not the frequency and pairs*}

test loop-read-short {nineteen frequencies fail} -body {
    sizer::loop::read [file join $cases short.txt]
} -returnCodes error -match glob -result {*short.txt: 19 frequencies, at least 20 needed}

test loop-read-order {a repeated frequency fails} -body {
    sizer::loop::read [file join $cases order.txt]
} -returnCodes error -match glob -result {*order.txt:11: frequency does not increase*}

# MAGNITUDE AND PHASE
test loop-distance {distance from the nearest odd multiple of 180 degrees} -body {
    lmap phase {-180 -170 -190 0 170 -540 -450 -135.1} {format %.1f [sizer::loop::distance $phase]}
} -result {0.0 10.0 10.0 180.0 10.0 0.0 90.0 44.9}

# The principal values 0, -90, -179.94, +179.94, +90 and 0 unwrap to a phase that
# falls through -180 and on to -360.
test loop-polar {the phase unwraps past -180 degrees} -body {
    lassign [sizer::loop::polar {{10 0} {0 -10} {-1 -0.001} {-1 0.001} {0 1} {0.1 0}}] decibels phases
    list [lmap value $decibels {format %.2f $value}] [lmap value $phases {format %.2f $value}]
} -result {{20.00 20.00 0.00 0.00 0.00 -20.00} {0.00 -90.00 -179.94 -180.06 -270.00 -360.00}}

# A loop 60 dB down whose phase turns from -99 through -180 degrees to +170 before
# the gain rises to 6 dB at +80 degrees and falls through 0 dB towards -84: the
# phase is unwrapped from the first point at 0 dB or more, so the turn below 0 dB
# does not take a whole turn off the margin (the loop around MP with the helper).
proc at {magnitude degrees} {
    set radians [expr {$degrees * acos(-1) / 180}]
    list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]
}
test loop-polar-low {below 0 dB at the lowest frequencies the phase follows the first point at 0 dB or more} -body {
    lassign [sizer::loop::polar [list [at 1e-3 -99] [at 1e-3 -170] [at 1e-3 170] [at 2 80] [at 0.5 -84]]] decibels phases
    lmap value $phases {format %.1f $value}
} -result {261.0 190.0 170.0 80.0 -84.0}

test loop-polar-low-margin {the margin of that loop is read from the phase at its crossover} -body {
    set margins [sizer::loop::margins {1 10 100 1000 10000} [list [at 1e-3 -99] [at 1e-3 -170] [at 1e-3 170] [at 2 80] [at 0.5 -84]]]
    # crossover halfway in log frequency from 1 kHz to 10 kHz: 80 - 164 / 2 = -2 degrees
    format %.1f [dict get $margins pm_deg]
} -result 178.0

# A zero gain where no point at 0 dB or more follows reads as -400 dB with the
# phase before it; before a point at 0 dB or more, or at the first point before
# one, it fails.
test loop-polar-zero {a zero gain above the last point at 0 dB or more keeps the phase before it} -body {
    lassign [sizer::loop::polar {{10 0} {0 -10} {0.01 0} {0 0} {0 -0.001}}] decibels phases
    list [lmap value $decibels {format %.1f $value}] [lmap value $phases {format %.1f $value}]
} -result {{20.0 20.0 -40.0 -400.0 -60.0} {0.0 -90.0 0.0 0.0 -90.0}}

test loop-polar-zero-below {a zero gain below a point at 0 dB or more fails} -body {
    sizer::loop::polar {{10 0} {0 0} {0 -10} {0.1 0}}
} -returnCodes error -match glob -result {the loop gain is zero at a frequency below one where it is at 0 dB or more*}

test loop-polar-zero-first {a zero gain at the lowest frequency before a point at 0 dB or more fails} -body {
    sizer::loop::polar {{0 0} {10 0} {0.1 0}}
} -returnCodes error -match glob -result {the loop gain is zero at a frequency below one*}

test loop-below-zero {a loop below 0 dB with exact zeros says it is below} -body {
    set gains [sweep 0.5 {1e3}]
    lset gains 100 {0 0}
    lset gains 101 {0.0 0.0}
    dict get [sizer::loop::margins [grid] $gains] below
} -result 1

# MARGINS OF ONE LOOP
test loop-two-pole {51.9 degrees at 786 kHz} -body {
    set result [margins {*}$two_pole]
    list [expr {abs([dict get $result pm_deg] - 51.90) <= 0.3}] [near [dict get $result crossover_hz] 786.2e3 0.01] \
        [format %.1f [dict get $result dc_gain_db]] [dict exists $result gain_margin_db]
} -result {1 1 60.0 0}

test loop-below {a loop below 0 dB everywhere says so} -body {
    dict get [margins 0.5 {1e3}] below
} -result 1

test loop-above-top {a loop still above 0 dB at 10 GHz fails} -body {
    margins 1e12 {1}
} -returnCodes error -match glob -result {the loop gain is still 40.0 dB at 1e+10 Hz, the highest frequency}

test loop-past {a loop past -180 degrees before its crossover has a negative margin and no clearance} -body {
    set result [margins {*}$past]
    list [expr {abs([dict get $result pm_deg] + 34.26) <= 0.3}] [dict get $result clearance_deg]
} -result {1 0.0}

test loop-conditional {a dip to -169.8 degrees sets the clearance, and the margin stays positive} -body {
    set result [margins {*}$conditional]
    list [expr {abs([dict get $result clearance_deg] - 10.17) <= 0.2}] [expr {abs([dict get $result pm_deg] - 93.15) <= 0.3}]
} -result {1 1}

test loop-gain-margin {three poles: 43.3 degrees, and 15.6 dB where the phase reaches -180 degrees at 2.24 MHz} -body {
    set result [margins {*}$three_pole]
    list [expr {abs([dict get $result pm_deg] - 43.28) <= 0.3}] [near [dict get $result crossover_hz] 779.3e3 0.01] \
        [expr {abs([dict get $result gain_margin_db] - 15.57) <= 0.1}] \
        [near [phase_crossing [grid] [sweep {*}$three_pole]] 2.237e6 0.01]
} -result {1 1 1 1}

# LOAD-STEP PLAN
# Twenty points at 60 dB and 0 degrees, with one at 40 dB, 44.9 or 45.1 degrees
# from -180.
proc plan_at {degrees} {
    set hz {}
    set gains {}
    for {set index 0} {$index < 20} {incr index} {
        lappend hz [expr {1e3 * 2 ** $index}]
        lappend gains {1000 0}
    }
    set angle [expr {(-180 + $degrees) * acos(-1) / 180}]
    set mp [lreplace $gains 5 5 [list [expr {100 * cos($angle)}] [expr {100 * sin($angle)}]]]
    set loops [dict create hz $hz mp $mp m13 $gains]
    sizer::loop::plan $loops {mp {crossover_hz 1e6} m13 {crossover_hz 2e6}}
}

test loop-plan-45 {a point 44.9 degrees from -180 sets the low frequency, one at 45.1 does not} -body {
    list [plan_at 44.9] [plan_at 45.1]
} -result {{fast 2e6 slow 1e6 low 32000.0} {fast 2e6 slow 1e6 low {}}}

# LOAD-STEP RECORDS
proc write_waveform {path times vout load} {
    set fh [open $path w]
    puts $fh " time            v(vout)         i(vsense)"
    foreach t $times volts $vout amps $load {
        puts $fh [format {% .12e % .12e % .12e } $t $volts $amps]
    }
    close $fh
}

# A step of a tenth of 0.5 mA at 100 ns over exactly $edge, sampled every 1 ns to
# 8.1 us. The step has settled where the edge ends.
proc ramp_record {path edge} {
    set times {}
    set vout {}
    set load {}
    for {set index 0} {$index <= 8100} {incr index} {
        set t [expr {$index * 1e-9}]
        set share [expr {min(max(($t - 100e-9) / $edge, 0), 1)}]
        lappend times $t
        lappend load [expr {0.5e-3 * (1 + 0.1 * $share)}]
        lappend vout [expr {$t < 100e-9 ? 1.2 : 1.2 - 0.01 * (1 - exp(-($t - 100e-9) / 20e-9))}]
    }
    write_waveform $path $times $vout $load
    return $path
}

set ramps [scratch loop_ramps]
set short_edge [sizer::loop::record [ramp_record [file join $ramps short_edge.txt] 4e-9]]
set long_edge [sizer::loop::record [ramp_record [file join $ramps long_edge.txt] 80e-9]]

# One crossover at $hz and nothing near -180 degrees: a time step of 1/(100 hz), an
# edge of 1/(4 hz) and 20/hz after the step.
proc check_at {hz waveform} {
    sizer::loop::check [dict create fast $hz slow $hz low ""] [dict create ringing.txt $waveform]
}

test loop-record {the time step, edge and length of a record} -body {
    lmap key {step edge span} {format %.4g [dict get $short_edge $key]}
} -result {1e-09 4e-09 7.996e-06}

test loop-check-step {a time step 1.0005 times the bound passes, 1.002 times fails} -body {
    list [catch {check_at [expr {1.0005 / 100e-9}] $short_edge}] \
        [catch {check_at [expr {1.002 / 100e-9}] $short_edge} message] $message
} -result {0 1 {no record holds the fastest crossover for 2e-06 s with a time step of at most 9.98e-10 s}}

test loop-check-edge {an edge 1.009 times the bound passes, 1.011 times fails} -body {
    list [catch {check_at [expr {1.009 / 320e-9}] $long_edge}] \
        [catch {check_at [expr {1.011 / 320e-9}] $long_edge} message] $message
} -result {0 1 {ringing.txt: a load edge of 8e-08 s, more than 7.91e-08 s}}

test loop-check-span {a record 0.9995 of the length passes, 0.998 fails} -body {
    list [catch {check_at [expr {20 * 0.9995 / 7.996e-6}] $short_edge}] \
        [catch {check_at [expr {20 * 0.998 / 7.996e-6}] $short_edge} message] $message
} -result {0 1 {no record holds the fastest crossover for 8.01e-06 s with a time step of at most 4.01e-09 s}}

# FIGURES OF A RUN
# Run folders from the analytic loops: the two-pole loop (51.9 degrees, clearance
# 51.9, 786 kHz) and the conditional loop (93.2 degrees, clearance 10.2, 1.99 MHz,
# within 45 degrees of -180 from 251 Hz, so that the plan needs 12 ms).
proc write_loops {dir loops} {
    set columns [dict create]
    foreach name {mp m13 vfb} {
        dict set columns $name [sweep {*}[dict get $loops $name]]
    }
    set fh [open [file join $dir loopgain.txt] w]
    puts $fh " frequency       loop_mp         loop_mp         loop_m13        loop_m13        loop_vfb        loop_vfb"
    set index 0
    foreach hz [grid] {
        set line [format {% .8e } $hz]
        foreach name {mp m13 vfb} {
            append line [format {% .8e % .8e } {*}[lindex [dict get $columns $name] $index]]
        }
        puts $fh $line
        incr index
    }
    close $fh
}

# A step of a tenth at 1 us over 20 ns with vout settling, every 5 ns to 30 us,
# then every 20 us to $stop.
proc write_record {path stop} {
    set times {}
    for {set index 0} {$index <= 6000} {incr index} {
        lappend times [expr {$index * 5e-9}]
    }
    for {set t 50e-6} {$t <= $stop} {set t [expr {$t + 20e-6}]} {
        lappend times $t
    }
    set vout {}
    set load {}
    foreach t $times {
        set share [expr {min(max(($t - 1e-6) / 20e-9, 0), 1)}]
        lappend load [expr {0.5e-3 * (1 + 0.1 * $share)}]
        lappend vout [expr {$t < 1e-6 ? 1.2 : 1.2 - 0.01 * (1 - exp(-($t - 1e-6) / 0.2e-6))}]
    }
    write_waveform $path $times $vout $load
}

proc run_folder {name loops records} {
    set dir [scratch $name]
    if {[llength $loops]} {
        write_loops $dir $loops
    }
    foreach {file stop} $records {
        write_record [file join $dir $file] $stop
    }
    return $dir
}

proc figures_of {dir} {
    lindex [sizer::loop::figures $dir] 0
}

set both {ringing.txt 30e-6 ringing_long.txt 13e-3}

test loop-figures-mp-lower {the mp break has the lesser margin and m13 the least clearance} -body {
    set figures [figures_of [run_folder loop_mp_lower [list mp $two_pole m13 $conditional vfb $two_pole] $both]]
    list [expr {[dict get $figures pm_deg] == [dict get $figures pm_mp_deg]}] \
        [expr {[dict get $figures crossover_hz] == [dict get $figures crossover_mp_hz]}] \
        [expr {[dict get $figures phase_clearance_deg] == [dict get $figures clearance_m13_deg]}] \
        [format %.1f [dict get $figures pm_deg]] [format %.1f [dict get $figures phase_clearance_deg]]
} -result {1 1 1 51.9 10.2}

test loop-figures-m13-lower {the m13 break has the lesser margin and mp the least clearance} -body {
    set figures [figures_of [run_folder loop_m13_lower [list mp $conditional m13 $two_pole vfb $two_pole] $both]]
    list [expr {[dict get $figures pm_deg] == [dict get $figures pm_m13_deg]}] \
        [expr {[dict get $figures crossover_hz] == [dict get $figures crossover_m13_hz]}] \
        [expr {[dict get $figures phase_clearance_deg] == [dict get $figures clearance_mp_deg]}] \
        [format %.1f [dict get $figures pm_deg]] [format %.1f [dict get $figures phase_clearance_deg]]
} -result {1 1 1 51.9 10.2}

test loop-figures-no-loops {a folder without loopgain.txt fails} -body {
    sizer::loop::figures [run_folder loop_no_loops {} {ringing.txt 30e-6}]
} -returnCodes error -match glob -result {loop-gain file not found: *loop_no_loops/loopgain.txt}

test loop-figures-no-record {a folder without ringing.txt fails} -body {
    sizer::loop::figures [run_folder loop_no_record [list mp $two_pole m13 $two_pole vfb $two_pole] {}]
} -returnCodes error -match glob -result {waveform not found: *loop_no_record/ringing.txt}

test loop-figures-no-long {the record of the lowest frequency near -180 degrees is needed only where there is one} -body {
    set short {ringing.txt 30e-6}
    list [catch {sizer::loop::figures [run_folder loop_short [list mp $two_pole m13 $two_pole vfb $two_pole] $short]}] \
        [catch {sizer::loop::figures [run_folder loop_no_long [list mp $two_pole m13 $conditional vfb $two_pole] $short]} message] \
        $message
} -result {0 1 {no record holds the lowest frequency near -180 degrees for 0.0119 s with a time step of at most 3.98e-05 s}}

# POST SCRIPT
test loop-bin {the script prints the figures of the run folder, the notes first} -body {
    set dir [run_folder loop_bin [list mp $two_pole m13 $conditional vfb $two_pole] $both]
    set lines [split [exec [file join $root bin loopgain] $dir] \n]
    list [lindex $lines 0] [lsearch -inline $lines "pm_deg = *"] [lsearch -inline $lines "phase_clearance_deg = *"] \
        [llength [lsearch -all $lines "ring_ratio = *"]]
} -result {{pm_mp_deg = 51.9008} {pm_deg = 51.9008} {phase_clearance_deg = 10.1701} 1}

test loop-bin-missing {the script fails on a folder without its files} -body {
    list [catch {exec [file join $root bin loopgain] [file join $root build tests no_such_run]} message] \
        [string match "loopgain: loop-gain file not found*" $message]
} -result {1 1}

# BENCH WITH MACRO-MODELS
# The netlisted bench with its six cells replaced by controlled sources, resistors
# and capacitors on the same nets. Every bench runs once, two at a time, the first
# time a case asks for one. The load keeps its step but not its fall below 0.2 V:
# the linear macro-model of an unstable loop drives vout through +-1e30 V, and a
# load cut off whenever vout is below 0.2 V would leave no step to read.
proc bench_deck {macro} {
    global root
    set path [file join $root build bench sky130 loopgain.spice]
    if {![file readable $path]} {
        error "no netlisted bench $path (bash bin/netlist xschem/bench/loopgain.sch $path bench sky130)"
    }
    set fh [open $path]
    set lines [split [string trimright [read $fh] \n] \n]
    close $fh
    set deck {}
    set cells 0
    set load 0
    set loads 0
    foreach line $lines {
        if {$load && [string match +* $line]} continue
        set load 0
        if {[regexp {^Bload load 0 I = v\(set\) \* \(1 \+ 0\.1 \* v\(shape\)\)} $line]} {
            lappend deck "Bload load 0 I = v(set) * (1 + 0.1 * v(shape))"
            set load 1
            incr loads
            continue
        }
        if {[regexp -nocase {^x(bias|amp|sink|pass|cc|cm)\s} $line]} {
            if {!$cells} {
                lappend deck {*}$macro
            }
            incr cells
            continue
        }
        lappend deck $line
    }
    if {$cells != 6 || $loads != 1 || [lindex $deck end] ne ".end"} {
        error "$path: $cells cells, $loads loads and last line \"[lindex $deck end]\", not the six cells, one load and .end"
    }
    return [join $deck \n]\n
}

proc run_benches {macros} {
    set dirs {}
    foreach {name macro} $macros {
        set dir [scratch loop_$name]
        set fh [open [file join $dir deck.sp] w]
        puts -nonewline $fh [bench_deck $macro]
        close $fh
        set fh [open [file join $dir .spiceinit] w]
        puts $fh "set num_threads=1"
        close $fh
        lappend dirs $dir
    }
    sizer::spice::run $dirs 2
    set result [dict create]
    foreach {name macro} $macros dir $dirs {
        dict set result $name $dir
    }
    return $result
}

proc bench {name} {
    global benches macros
    if {![info exists benches]} {
        if {[catch {run_benches $macros} result]} {
            set benches [dict create error $result]
        } else {
            set benches $result
        }
    }
    if {[dict exists $benches error]} {
        error [dict get $benches error]
    }
    dict get $benches $name
}

# Margin of one break read from the bench's loopgain.txt alone.
proc break_margin {name break key} {
    set loops [sizer::loop::read [file join [bench $name] loopgain.txt]]
    dict get [sizer::loop::margins [dict get $loops hz] [dict get $loops $break]] $key
}

proc figure {name key} {
    global read_figures
    if {![info exists read_figures($name)]} {
        set read_figures($name) [figures_of [bench $name]]
    }
    dict get $read_figures($name) $key
}

# SINGLE LOOPS
# vfb drives x1 at unity, x1 drives the gate through the m13 probe (Rsink and Cgate,
# 1 kHz), and the gate drives mp_drain (Rpass with the 100 pF of Cload and the 1 pF
# of Cfb, 1 MHz), which closes through the mp probe onto vout and through the vfb
# probe onto vfb, a loop gain of 1000. A third pole, where asked for, sits on x1.
# out2 is off the loop, so every break reads the same loop. Ipass carries the load
# and Rpass with vout at vref, so that every controlled source sits at 0 V.
proc single_loop {third} {
    set pi [expr {acos(-1)}]
    set rpass [expr {1 / (2 * $pi * 1e6 * 101e-12)}]
    set stage [expr {1000 / (10e-3 * $rpass * 1e6)}]
    set lines [list "* MACRO-MODEL" ".param vdd=1.8 vref=1.2" \
        "Ipass vin mp_drain dc [expr {0.5e-3 + 1.2 / $rpass}]" \
        "Gpass mp_drain 0 gate 0 10m" "Rpass mp_drain 0 $rpass" "Cfb vfb 0 1p" \
        "Gbuffer 0 x1 vfb vref 1m" "Rbuffer x1 0 1k" \
        "Gstage 0 m13_drain x1 0 $stage" "Rsink m13_drain 0 1meg" \
        "Cgate gate 0 [expr {1 / (2 * $pi * 1e3 * 1e6)}]" "Rout2 out2 0 1k"]
    if {$third ne ""} {
        lappend lines "Cbuffer x1 0 [expr {1 / (2 * $pi * $third * 1e3)}]"
    }
    return $lines
}

# REGULATOR MACRO-MODELS
# Pass transconductance gmp from the gate into mp_drain (Rpass), Cm from vout to
# the gate, a non-inverting stage 1 (ga) from vfb into x1 (R1, C1), Cc from vout to
# x1, an inverting stage 2 (gm2) from x1 into out2 (R2, C2), and the sink gs from
# out2 pulling m13_drain (Rsink) with Cgate on the gate. Three of the four stages
# invert, so the outer loop and the Miller loop through Cc feed back negatively.
# The conductances sit on the driven side of each probe and the capacitances on
# the loaded side, because ngspice divides by zero where either side is ideal.
# Ipass sets vout at vref as in the single loops.
#
# With Y = 1/R + sC at vout (Rpass, Cload and Cfb), gate, x1 and out2, the nodes
# V, G, X and O hold
#   V: (Yo + sCm + sCc) V - sCm G - sCc X + gmp G = 0
#   G: (Yg + sCm) G - sCm V + gs O = 0
#   X: (Y1 + sCc) X - (ga + sCc) V = 0
#   O: Y2 O + gm2 X = 0
# and the characteristic polynomial of the closed loop is
#   D = [(Yo + sCm)(Y1 + sCc) + sCc (Y1 - ga)] (Yg + sCm) Y2
#       + (gmp - sCm) [sCm (Y1 + sCc) Y2 + gm2 gs (ga + sCc)].
# The m13 break returns gs with the mp loop closed, so T_m13 = D / D(gs = 0) - 1,
# and the vfb break returns ga, so T_vfb = D / D(ga = 0) - 1. The network with both
# successive breaks open is D(gs = 0, gmp = 0).
proc regulator {values} {
    dict with values {}
    set lines [list "* MACRO-MODEL" ".param vdd=1.8 vref=1.2" \
        "Ipass vin mp_drain dc [expr {0.5e-3 + 1.2 / $rpass}]" \
        "Gpass mp_drain 0 gate 0 $gmp" "Rpass mp_drain 0 $rpass" "Cm vout gate $cm" "Cfb vfb 0 1p" \
        "Gstage1 0 x1 vfb vref $ga" "R1 x1 0 $r1" \
        "Gstage2 out2 0 x1 0 $gm2" "R2 out2 0 $r2" "C2 out2 0 $c2" \
        "Gsink m13_drain 0 out2 0 $gs" "Rsink m13_drain 0 $rsink" "Cgate gate 0 $cgate"]
    if {$c1 > 0} {
        lappend lines "C1 x1 0 $c1"
    }
    if {$cc > 0} {
        lappend lines "Cc vout x1 $cc"
    }
    return $lines
}

# POLYNOMIALS IN S
# Coefficients from the constant term up.
proc poly_add {args} {
    set sum {}
    foreach poly $args {
        set index 0
        foreach value $poly {
            if {$index < [llength $sum]} {
                lset sum $index [expr {[lindex $sum $index] + $value}]
            } else {
                lappend sum [expr {double($value)}]
            }
            incr index
        }
    }
    return $sum
}

proc poly_mul {args} {
    set product {1.0}
    foreach poly $args {
        set next [lrepeat [expr {[llength $product] + [llength $poly] - 1}] 0.0]
        set i 0
        foreach a $product {
            set j 0
            foreach b $poly {
                lset next [expr {$i + $j}] [expr {[lindex $next [expr {$i + $j}]] + $a * $b}]
                incr j
            }
            incr i
        }
        set product $next
    }
    return $product
}

proc poly_at {poly s} {
    set value {0.0 0.0}
    foreach coefficient [lreverse $poly] {
        set value [complex_mul $value $s]
        lset value 0 [expr {[lindex $value 0] + $coefficient}]
    }
    return $value
}

# Durand-Kerner iteration from points on a circle.
proc poly_roots {poly} {
    while {[lindex $poly end] == 0} {
        set poly [lrange $poly 0 end-1]
    }
    set degree [expr {[llength $poly] - 1}]
    set lead [lindex $poly end]
    set monic [lmap value $poly {expr {$value / $lead}}]
    set radius [expr {abs([lindex $monic 0]) ** (1.0 / $degree)}]
    set roots {}
    for {set k 0} {$k < $degree} {incr k} {
        set angle [expr {0.4 + 2 * acos(-1) * $k / $degree}]
        lappend roots [list [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]]
    }
    for {set pass 0} {$pass < 500} {incr pass} {
        set next {}
        foreach root $roots {
            set denominator {1.0 0.0}
            foreach other $roots {
                if {$other ne $root} {
                    set denominator [complex_mul $denominator \
                        [list [expr {[lindex $root 0] - [lindex $other 0]}] [expr {[lindex $root 1] - [lindex $other 1]}]]]
                }
            }
            set step [complex_div [poly_at $monic $root] $denominator]
            lappend next [list [expr {[lindex $root 0] - [lindex $step 0]}] [expr {[lindex $root 1] - [lindex $step 1]}]]
        }
        set roots $next
    }
    return $roots
}

proc characteristic {values} {
    dict with values {}
    set yo [list [expr {1.0 / $rpass}] 101e-12]
    set yg [list [expr {1.0 / $rsink}] $cgate]
    set y1 [list [expr {1.0 / $r1}] $c1]
    set y2 [list [expr {1.0 / $r2}] $c2]
    set scm [list 0 $cm]
    set scc [list 0 $cc]
    set front [poly_add [poly_mul [poly_add $yo $scm] [poly_add $y1 $scc]] [poly_mul $scc [poly_add $y1 [list [expr {-$ga}]]]]]
    set pass [list $gmp [expr {-$cm}]]
    poly_add [poly_mul $front [poly_add $yg $scm] $y2] \
        [poly_mul $pass [poly_add [poly_mul $scm [poly_add $y1 $scc] $y2] [poly_mul [list [expr {$gm2 * $gs * $ga}] [expr {$gm2 * $gs * $cc}]]]]]
}

# T = D / D(broken) - 1 at s.
proc returned {values broken s} {
    set whole [poly_at [characteristic $values] $s]
    set open [poly_at [characteristic [dict merge $values $broken]] $s]
    complex_div [list [expr {[lindex $whole 0] - [lindex $open 0]}] [expr {[lindex $whole 1] - [lindex $open 1]}]] $open
}

# Margin of a loop gain by hand: the last fall through 0 dB on 100 points a decade,
# refined by bisection, with the phase followed from 1 Hz.
proc hand_margin {values broken} {
    set pi [expr {acos(-1)}]
    set previous ""
    set last ""
    for {set step 0} {$step <= 1000} {incr step} {
        set hz [expr {10 ** ($step / 100.0)}]
        set value [returned $values $broken [list 0.0 [expr {2 * $pi * $hz}]]]
        if {$previous eq ""} {
            set phase [complex_arg $value]
        } else {
            if {[magnitude $previous] >= 1 && [magnitude $value] < 1} {
                set last [list [expr {$hz / 10 ** 0.01}] $hz $phase $previous]
            }
            set phase [expr {$phase + [complex_arg [complex_div $value $previous]]}]
        }
        set previous $value
    }
    lassign $last low high base reference
    for {set pass 0} {$pass < 60} {incr pass} {
        set middle [expr {sqrt($low * $high)}]
        if {[magnitude [returned $values $broken [list 0.0 [expr {2 * $pi * $middle}]]]] >= 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set value [returned $values $broken [list 0.0 [expr {2 * $pi * $low}]]]
    set phase [expr {$base + [complex_arg [complex_div $value $reference]]}]
    list $low [expr {180 + $phase * 180 / $pi}]
}

# Roots of D with real part above zero.
proc growing {values} {
    set count 0
    foreach root [poly_roots [characteristic $values]] {
        if {[lindex $root 0] > 0} {
            incr count
        }
    }
    return $count
}

# gate: the macro-model without Cc, stage 1 a plain gain of 0.3 (no C1). D is cubic
# with a pair at -7.31e6 +- j4.757e7 (7.66 MHz, zeta 0.152, ratio
# exp(2 pi re / im) = 0.381) and a real root at -2.02e8. Without Cc, ga and gs
# enter D only as the product gm2 gs ga, so D(gs = 0) = D(ga = 0) and the vfb break
# reads exactly the m13 break, 18.34 degrees at 7.20 MHz, whatever the values.
# The mp break, with out2 held, reads 135.7 degrees.
set gate {rpass 1050 gmp 10e-3 cm 1e-12 rsink 71e3 cgate 5e-12 gs 21e-6
    ga 0.3e-6 r1 1e6 c1 0 cc 0 gm2 450e-6 r2 53e3 c2 0.1e-12}

# nested: Cc of 2 pF from vout to x1 closes a Miller loop through stage 2, the sink
# and the pass device that passes neither vfb nor stage 1, as in the regulator.
# Stage 1 and Cc also close a loop of their own (vout, vfb, x1) that inverts
# nowhere. Its gain is kept low (ga R1 = 30) so that the network with both breaks
# open stays stable.
# D is quartic with a pair at +1.521e7 +- j4.166e7 (7.06 MHz, growing) and real
# roots at -1.51e7 and -6.23e7. With the mp loop closed and gs = 0, the roots are
# -4.18e5, -7.77e5, -1.89e7 and -2.70e7, and with both breaks open they are real
# and negative as well, so the successive closure counts no open-loop pole in the
# right half plane. T_m13 crosses 0 dB at 7.49 MHz with -54.85 degrees. T_vfb holds
# the unstable Miller loop closed and reads 87.54 degrees at 2.66 MHz.
set nested {rpass 1050 gmp 10e-3 cm 1e-12 rsink 71e3 cgate 5e-12 gs 21e-6
    ga 30e-6 r1 1e6 c1 0.5e-12 cc 2e-12 gm2 450e-6 r2 53e3 c2 1e-12}

set macros [list two_pole [single_loop ""] three_pole [single_loop 5e6] \
    gate [regulator $gate] nested [regulator $nested]]

test loop-spice-errors {the bench runs every macro-model without an ngspice error} -body {
    lmap name {two_pole three_pole gate nested} {
        set fh [open [file join [bench $name] run.log]]
        set output [read $fh]
        close $fh
        catch {sizer::spice::errors $output $name} message
    }
} -result {0 0 0 0}

test loop-spice-two-pole {every break of the two-pole loop reads 51.9 degrees at 786 kHz} -body {
    lmap name {mp m13 vfb} {
        expr {abs([break_margin two_pole $name pm_deg] - 51.90) <= 0.3 && [near [break_margin two_pole $name crossover_hz] 786.2e3 0.01]}
    }
} -result {1 1 1}

# Closed, the loop has s^2 + (w1 + w2) s + 1001 w1 w2, so zeta is
# (w1 + w2) / (2 sqrt(1001 w1 w2)) = 0.50025 and the ratio 0.02652. The tolerance
# is the 3 % of tests/ring.test. The ratio is measured that well at 20 samples a
# period (ring-1ghz), so a larger error comes from the record.
test loop-spice-two-pole-ring {the ring ratio of the two-pole loop against its hand damping} -body {
    set w1 [expr {2 * $pi * 1e3}]
    set w2 [expr {2 * $pi * 1e6}]
    set zeta [expr {($w1 + $w2) / (2 * sqrt(1001 * $w1 * $w2))}]
    set hand [expr {exp(-2 * $pi * $zeta / sqrt(1 - $zeta ** 2))}]
    list [format %.4f $hand] [near [figure two_pole ring_ratio] $hand 0.03]
} -result {0.0265 1}

test loop-spice-records {one crossover and no point within 45 degrees of -180, so one record only} -body {
    set dir [bench two_pole]
    set loops [sizer::loop::read [file join $dir loopgain.txt]]
    set margins [dict create]
    foreach name {mp m13} {
        dict set margins $name [sizer::loop::margins [dict get $loops hz] [dict get $loops $name]]
    }
    list [dict get [sizer::loop::plan $loops $margins] low] [lsort [glob -nocomplain -tails -directory $dir *]]
} -result {{} {cpu.txt deck.sp loopgain.txt ringing.txt run.log}}

test loop-spice-three-pole {43.3 degrees, and 15.6 dB where the phase reaches -180 degrees at 2.24 MHz} -body {
    set loops [sizer::loop::read [file join [bench three_pole] loopgain.txt]]
    list [expr {abs([figure three_pole pm_deg] - 43.28) <= 0.3}] [near [figure three_pole crossover_hz] 779.3e3 0.01] \
        [expr {abs([figure three_pole gain_margin_db] - 15.57) <= 0.1}] \
        [near [phase_crossing [dict get $loops hz] [dict get $loops m13]] 2.237e6 0.01]
} -result {1 1 1 1}

test loop-spice-gate {without Cc the vfb break reads the m13 break, both as by hand} -body {
    lassign [hand_margin $gate {gs 0}] hz pm
    list [format %.2f $pm] [expr {abs([break_margin gate m13 pm_deg] - $pm) <= 0.3}] \
        [near [break_margin gate m13 crossover_hz] $hz 0.01] \
        [expr {abs([break_margin gate vfb pm_deg] - [break_margin gate m13 pm_deg]) <= 0.01}] \
        [expr {[break_margin gate mp pm_deg] > 90}]
} -result {18.34 1 1 1 1}

test loop-spice-gate-figures {the lesser margin is the m13 break's, and the ring ratio is the damping of the closed-loop pair} -body {
    foreach root [poly_roots [characteristic $gate]] {
        if {[lindex $root 1] > 1} {
            lassign $root real imaginary
        }
    }
    set hand [expr {exp(-2 * $pi * abs($real / $imaginary))}]
    list [format %.3f $hand] [expr {[figure gate pm_deg] == [figure gate pm_m13_deg]}] [near [figure gate ring_ratio] $hand 0.03]
} -result {0.381 1 1}

test loop-spice-nested-poles {by hand the nested network grows, while both open-loop networks of the closure are stable} -body {
    list [growing $nested] [growing [dict merge $nested {gs 0}]] [growing [dict merge $nested {gs 0 gmp 0}]]
} -result {2 0 0}

test loop-spice-nested {the vfb break reads a high margin, and the m13 break a negative one as by hand} -body {
    lassign [hand_margin $nested {gs 0}] hz pm
    list [format %.2f $pm] [expr {[break_margin nested vfb pm_deg] > 80}] \
        [expr {abs([break_margin nested m13 pm_deg] - $pm) <= 0.3}] [near [break_margin nested m13 crossover_hz] $hz 0.01] \
        [expr {[break_margin nested mp pm_deg] > 90}]
} -result {-54.85 1 1 1 1}

test loop-spice-nested-figures {the successive closure's lesser margin is negative, and the load step does not settle} -body {
    list [expr {[figure nested pm_deg] == [figure nested pm_m13_deg]}] [expr {[figure nested pm_deg] < 0}] \
        [expr {![catch {figure nested ring_unsettled_mv}]}]
} -result {1 1 1}

cleanupTests
