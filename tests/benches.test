source [file join [file dirname [info script]] common.tcl]

# Each figure that a bench prints for sign-off, held at tt against a second
# simulation of another form: the probe at vfb against the loop opened there
# through a large inductor (the margin of the successive closure has its own cases
# in tests/loop.test and tests/margin.test), the
# output impedance from an ac load current, the operating-point run of bin/op_run,
# and a 5 mV source planted between vout and vfb.

set cases [file join $root tests cases benches]

proc text_of {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# Runs the named decks of one kit at tt, each {name bench values ?cell?}, where a
# bench is a netlisted bench of build/bench or a deck of tests/cases/benches. Returns
# each name's output.
proc run_benches {kit runs} {
    global root cases
    set netlist [file join $root build netlist sim ldo_$kit.spice]
    set corner [sizer::limits::kit_corner $kit tt]
    set work [scratch benches_$kit]
    set wrapper [file join $work shifted.spice]
    set fh [open $wrapper w]
    puts $fh [string map [list ldo_dut ldo_$kit] [text_of [file join $cases shifted.spice]]]
    close $fh
    set dirs {}
    foreach run $runs {
        lassign $run name bench values cell
        set path [file join $root build bench $kit $bench.spice]
        if {![file exists $path]} {
            set path [file join $cases $bench.spice]
        }
        set text [string map [list ldo_dut ldo_$kit] [text_of $path]]
        if {$cell ne ""} {
            set text [string map [list " ldo_$kit\n" " $cell\n"] $text]
        }
        set bench [file join $work $name.bench]
        set fh [open $bench w]
        puts -nonewline $fh $text
        close $fh
        set deck [sizer::stability::deck $kit $corner $bench $netlist $values]
        if {$cell ne ""} {
            set deck [string map [list ".include $netlist\n" ".include $netlist\n.include $wrapper\n"] $deck]
        }
        set dir [file join $work $name]
        sizer::spice::prepare $dir $kit $deck
        lappend dirs $dir
    }
    set outputs [sizer::spice::run $dirs 4 1]
    set result [dict create]
    foreach run $runs dir $dirs {
        set text [dict get $outputs $dir]
        if {[lindex $run 1] eq "loopgain" && ![catch {sizer::loop::figures $dir} figures]} {
            foreach {name number} [lindex $figures 0] {
                append text "\n$name = $number"
            }
        }
        dict set result [lindex $run 0] $text
    }
    return $result
}

# One figure of a run.
proc value {name figure} {
    global outputs kit
    dict get [sizer::stability::figures [dict get $outputs($kit) $name] [list $figure] $name] $figure
}

# The tt quiescent current of the operating-point run at a load.
proc op_iq {kit load} {
    global root
    foreach line [split [text_of [file join $root build op $kit op.txt]] \n] {
        if {[regexp "^run tt $load .* iq (\\S+)" $line -> iq]} { return $iq }
    }
    error "no tt run at $load in op.txt of $kit"
}

foreach kit {sky130 ihp} {
    set light {iload 0.5e-3 cload 100e-12}
    set heavy {iload 10e-3 cload 100e-12}
    set outputs($kit) [run_benches $kit [list \
        [list loop loopgain $light] [list open_light open_loop $light] \
        [list psr psr $heavy] [list open_heavy open_loop $heavy] \
        [list iq iq $light] \
        [list loadreg loadreg {}] [list zout_light zout $light] [list zout_heavy zout $heavy] \
        [list offset offset $light] [list offset_shifted offset $light shifted] \
        [list dropout dropout {iload 10e-3}] [list dropout_shifted dropout {iload 10e-3} shifted]]]

    test benches-$kit-loop-dc "$kit: the loop gain at 1 Hz from the two-injection probe at vfb against the loop opened there, within 1 dB" -body {
        expr {abs([value loop dc_gain_vfb_db] - [value open_light open_gain_db]) <= 1}
    } -result 1

    test benches-$kit-crossover "$kit: the crossover and phase margin of the probe at vfb against the opened loop, within 10 % and 5 deg" -body {
        list [near [value loop crossover_vfb_hz] [value open_light open_crossover_hz] 0.1] \
            [expr {abs([value loop pm_vfb_deg] - [value open_light open_pm_deg]) <= 5}]
    } -result {1 1}

    test benches-$kit-psr "$kit: PSR at 10 kHz against the opened loop's ripple over one plus the loop gain, within 3 dB and below 0 dB" -body {
        set psr [value psr psr_10k_db]
        list [expr {$psr < 0}] [expr {abs($psr - [value open_heavy open_psr_10k_db]) <= 3}]
    } -result {1 1}

    test benches-$kit-iq "$kit: the quiescent current at 0.5 mA against the operating-point run, within 1 %" -body {
        near [value iq iq_ua] [expr {[op_iq $kit 0.5e-3] * 1e6}] 0.01
    } -result 1

    test benches-$kit-loadreg "$kit: load regulation lies between the output resistances at 0.5 mA and 10 mA, with 20 % on each side" -body {
        set low [expr {min([value zout_light zout_ohm], [value zout_heavy zout_ohm])}]
        set high [expr {max([value zout_light zout_ohm], [value zout_heavy zout_ohm])}]
        set regulation [value loadreg load_reg_mv_per_ma]
        expr {$regulation >= 0.8 * $low && $regulation <= 1.2 * $high}
    } -result 1

    test benches-$kit-offset-sense "$kit: 5 mV between vout and vfb moves the offset by -5 mV" -body {
        set moved [expr {[value offset_shifted offset_mv] - [value offset offset_mv]}]
        expr {abs($moved + 5) <= 0.05}
    } -result 1

    test benches-$kit-dropout-scale "$kit: 5 mV between vout and vfb moves the dropout error by 5 mV over vref" -body {
        set vref [dict get [sizer::limits::kit_corner $kit tt] params vref]
        set moved [expr {[value dropout_shifted vout_error_pct] - [value dropout vout_error_pct]}]
        expr {abs($moved - 0.5 / $vref) <= 0.01 / $vref}
    } -result 1
}

cleanupTests
