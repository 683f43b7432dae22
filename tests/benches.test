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
        # a run may set its own input in place of the corner's
        set here $corner
        if {[dict exists $values vdd]} {
            dict set here vdd [dict get $values vdd]
            dict unset values vdd
        }
        set deck [sizer::stability::deck $kit $here $bench $netlist $values]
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

# The middle of the kit's input range over its corners.
proc mid_input {kit} {
    set inputs [lmap corner [sizer::limits::kit_corners $kit] {dict get $corner vdd}]
    expr {([tcl::mathfunc::min {*}$inputs] + [tcl::mathfunc::max {*}$inputs]) / 2.0}
}

# The figures of the loadstep run of a kit, read by bin/loadstep as sign-off reads them.
proc load_step {kit} {
    global root
    set dir [file join $root build tests benches_$kit loadstep]
    set lines [exec tclsh [file join $root bin loadstep] $dir]
    set figures [dict create]
    foreach line [split $lines \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name number]} { dict set figures $name $number }
    }
    return $figures
}

# The pair's share of the noise run of a kit, in volts, as bin/noise reads it.
proc noise_pair {kit} {
    global root
    set text [text_of [file join $root build tests benches_$kit noise noise_parts.txt]]
    set models [list [sizer::kit::get $kit nfet] [sizer::kit::get $kit pfet]]
    sizer::noise::share [sizer::noise::parts $text $models] [sizer::noise::pair_patterns]
}

# The pair's noise from the sizer's run of one device at tt: the square root of two
# times its input-referred noise, at the drawn width and length and half the tail.
proc pair_alone {kit} {
    global root
    set params [dict get [sizer::params::read [file join $root design $kit.params.tcl]] param]
    set choices [sizer::size::choices $kit]
    set width [expr {[dict get $params M1_m] * [dict get $params unit_w]}]
    set length [expr {[dict get $params M1_series] * [dict get $params unit_l]}]
    set current [expr {[dict get $params MT_m] * [dict get $choices bias_reference] / 2.0}]
    expr {sqrt(2) * [sizer::decks::noise $kit nfet $width $length $current [scratch pair_noise_$kit] 1]}
}

# The pair's thermal share by hand: each side 4 k T (2/3) / gm1 over the band of
# 100 Hz to 100 kHz, gm1 from the kit's table at tt for the drawn pair at half the
# tail, the two sides in power (the loop's gain from vref to vout is one in the band).
proc pair_thermal_hand {kit} {
    global root
    set params [dict get [sizer::params::read [file join $root design $kit.params.tcl]] param]
    set choices [sizer::size::choices $kit]
    set shapes [dict create M1 [sizer::size::shape nfet [dict get $params M1_m] [dict get $params M1_series]]]
    set current [expr {[dict get $params MT_m] * [dict get $choices bias_reference] / 2.0}]
    set gm [dict get [sizer::size::device $kit tt $choices $shapes M1 $current] gm]
    set kT [expr {1.380649e-23 * (27 + 273.15)}]
    expr {sqrt(2 * 4 * $kT * 2.0 / 3.0 / $gm * (100e3 - 100))}
}

# The pair's thermal share of the noise run: the channel generators of M1 and M2.
proc pair_thermal {kit} {
    global root
    set text [text_of [file join $root build tests benches_$kit noise noise_parts.txt]]
    set models [list [sizer::kit::get $kit nfet] [sizer::kit::get $kit pfet]]
    sizer::noise::share [sizer::noise::generators $text $models {id idid}] [sizer::noise::pair_patterns]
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
        [list dropout dropout {iload 10e-3}] [list dropout_shifted dropout {iload 10e-3} shifted] \
        [list linereg linereg {iload 10e-3}] [list zedge zout_step $light] [list loadstep loadstep $light] \
        [list noise noise $heavy] [list psr_mid psr [dict merge $heavy [list vdd [mid_input $kit]]]]]]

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
    # The stretch rows' benches. Line regulation is the DC PSR of the psr bench (at
    # 10 Hz, 10 mA) over the input range, taken at the middle of the range, since at
    # the lowest input (SG13G2's tt) MP sits at the dropout and PSR is least: within
    # a factor of 1.5.
    test benches-$kit-linereg "$kit: line regulation against the DC PSR of the psr bench at the middle of the input range, within a factor of 1.5" -body {
        set small [expr {10 ** ([value psr_mid psr_10_db] / 20.0) * 1e3}]
        set ratio [expr {[value linereg line_reg_mv_per_v] / $small}]
        expr {$ratio <= 1.5 && $ratio >= 1 / 1.5}
    } -result 1

    # The undershoot of the step of 9.5 mA in 1 us against the step times the
    # closed-loop output impedance at 1 / (2 pi 1 us) at the light load: within a
    # factor of 1.5. The estimate holds where that impedance is inductive (its phase
    # above 0); the second case asks for that.
    test benches-$kit-undershoot "$kit: the load-step undershoot against 9.5 mA times the output impedance at 159 kHz, within a factor of 1.5" -body {
        set figures [load_step $kit]
        set linear [expr {9.5e-3 * [value zedge zedge_ohm] * 1e3}]
        set ratio [expr {[dict get $figures undershoot_mv] / $linear}]
        expr {$ratio <= 1.5 && $ratio >= 1 / 1.5}
    } -result 1

    test benches-$kit-zedge-inductive "$kit: the output impedance at 159 kHz and 0.5 mA is inductive" -body {
        expr {[value zedge zedge_deg] > 0}
    } -result 1

    # The input pair's share of the output noise at 10 mA against the sizer's own
    # figure: the square root of two times one device of the pair's width and length,
    # input-referred, from a .noise run of that device alone at half the tail (the
    # loop's gain from vref to vout is one in the band): within a factor of 1.5.
    test benches-$kit-noise-thermal "$kit: the pair's thermal share of the output noise against 4 k T (2/3) / gm1 by hand, within a factor of 1.5" -body {
        set ratio [expr {[pair_thermal $kit] / [pair_thermal_hand $kit]}]
        expr {$ratio <= 1.5 && $ratio >= 1 / 1.5}
    } -result 1

    test benches-$kit-noise-pair "$kit: the pair's share of the output noise against two single-device runs, within a factor of 1.5" -body {
        set ratio [expr {[noise_pair $kit] / [pair_alone $kit]}]
        expr {$ratio <= 1.5 && $ratio >= 1 / 1.5}
    } -result 1
}

cleanupTests
