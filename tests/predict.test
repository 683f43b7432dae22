source [file join [file dirname [info script]] common.tcl]

# PREDICTIONS AGAINST THE SCHEMATIC
# The sizer's predicted figures (design/KIT.params.tcl) against make op, which runs
# the regulator's schematic closed loop on every corner and three small-signal
# benches at tt (build/op/KIT/op.txt). Ratios and currents hold within a factor of
# 1.5, voltages within 10 %, so that a factor of 2 fails either way.
proc within {measured predicted factor} {
    if {$measured == 0 || $predicted == 0 || ($measured > 0) != ($predicted > 0)} {
        return 0
    }
    set ratio [expr {$measured / double($predicted)}]
    expr {$ratio <= $factor && $ratio >= 1.0 / $factor}
}

proc verdict {what measured predicted factor} {
    if {[within $measured $predicted $factor]} {
        return holds
    }
    format "%s: measured %.4g, predicted %.4g" $what $measured $predicted
}

test within-edges {a ratio just past the factor fails on either side} -body {
    list [within 1.49 1.0 1.5] [within 1.51 1.0 1.5] [within 0.67 1.0 1.5] [within 0.66 1.0 1.5] \
        [within -1.0 1.0 1.5] [within 0.0 1.0 1.5]
} -result {1 0 1 0 0 0}

# VDS of each device of the amplifier at one run of make op, from its run log: a
# stack is summed over its units (xm4_1 to xm4_4 make M4).
proc amplifier_vds {kit run} {
    set netlist [file join $::root build netlist sim ldo_$kit.spice]
    set devices [sizer::op::devices $netlist ldo_$kit $kit]
    set path [file join $::root build op $kit $run run.log]
    if {![file readable $path]} {
        error "run log not found: $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set vds [dict create]
    foreach device $devices entry [dict get [sizer::op::parse $text [llength $devices] $path] devices] {
        set parts [split [lindex $device 0] .]
        if {[lindex $parts end-1] ne "xamp" || ![regexp {^xm([0-9]+)(_[0-9]+)?$} [lindex $parts end] -> number]} continue
        dict set vds M$number [expr {([dict exists $vds M$number] ? [dict get $vds M$number] : 0.0) \
            + abs([lindex $entry 0])}]
    }
    return $vds
}

foreach kit {sky130 ihp} {
    set loaded [catch {
        set predicted [dict get [sizer::params::read [file join $root design $kit.params.tcl]] predicted]
        lassign [sizer::op::read [file join $root build op $kit op.txt]] runs devices small
    } message]

    test predict-$kit-read "the $kit predictions and the operating-point results read" -body {
        if {$loaded} { error $message }
        return read
    } -result read
    if {$loaded} continue

    set limits [sizer::limits::kit_corners $kit]
    lassign [sizer::limits::kit_loads $kit] light heavy
    set names [lmap load [list $light $heavy] {format %smA [sizer::pass::milliamps $load]}]

    # stage gains, eq. (6) and (7) at tt, both loads
    foreach load [list $light $heavy] name $names {
        set figures [dict get $small [sizer::op::key tt $load]]
        test predict-$kit-stage1-$name "stage-1 gain at $name, tt" -body {
            verdict stage1_gain [dict get $figures stage1_gain] [dict get $predicted stage1_gain_$name] 1.5
        } -result holds
        foreach figure {stage2_gain stage3_gain subtractor_gain} {
            test predict-$kit-$figure-$name "$figure at $name, tt" -body {
                verdict $figure [dict get $figures $figure] [dict get $predicted ${figure}_$name] 1.5
            } -result holds
        }
        # each stage-1 device of the gain at its own VDS, within 10 %
        set failed [catch {amplifier_vds $kit tt_$name} measured]
        foreach device {M1 M2 M4 M6 M8 M10} {
            test predict-$kit-vds-$device-$name "VDS of $device at $name, tt" -body {
                if {$failed} { error $measured }
                verdict vds_$device [dict get $measured $device] [dict get $predicted vds_${device}_$name] 1.1
            } -result holds
        }
        test predict-$kit-psr-$name "DC PSR of eq. (6) at $name against .ac at 10 Hz, tt" -body {
            verdict "dc_psr (linear)" [expr {10 ** ([dict get $figures dc_psr_db] / 20.0)}] \
                [expr {10 ** ([dict get $predicted dc_psr_db_$name] / 20.0)}] 1.5
        } -result holds
    }
    test predict-$kit-gate-pole "gate pole at 0.5 mA, tt, against .ac" -body {
        verdict gate_pole [dict get $small [sizer::op::key tt $light] gate_pole] [dict get $predicted gate_pole_[lindex $names 0]_tt] 1.5
    } -result holds

    # eq. (1) against every run: the schematic regulates to within 1 %
    dict for {where run} $runs {
        test predict-$kit-vout-[join $where _] "vout of eq. (1) at $where" -body {
            verdict vout [dict get $run vout] [dict get $predicted vout] 1.01
        } -result holds
    }

    # MP at 10 mA on ss_cold
    set run [dict get $runs [sizer::op::key ss_cold $heavy]]
    set vin [dict get [sizer::limits::kit_corner $kit ss_cold] vdd]
    test predict-$kit-mp-vsd "MP VSD at 10 mA, ss_cold" -body {
        verdict mp_vsd [expr {$vin - [dict get $run vout]}] [dict get $predicted mp_vsd_[lindex $names 1]_ss_cold] 1.1
    } -result holds
    test predict-$kit-mp-gate "MP gate voltage at 10 mA, ss_cold" -body {
        verdict mp_gate [dict get $run gate] [dict get $predicted mp_gate_[lindex $names 1]_ss_cold] 1.1
    } -result holds

    # I13 and the quiescent current at 10 mA on every corner
    foreach corner [lmap entry $limits {dict get $entry name}] {
        set run [dict get $runs [sizer::op::key $corner $heavy]]
        test predict-$kit-i13-$corner "I13 at 10 mA, $corner" -body {
            verdict i13 [dict get $run i13] [dict get $predicted i13_[lindex $names 1]_$corner] 1.5
        } -result holds
        test predict-$kit-iq-$corner "quiescent current at 10 mA, $corner" -body {
            verdict iq [dict get $run iq] [dict get $predicted iq_[lindex $names 1]_$corner] 1.5
        } -result holds
        # the helper's current, from the sizer's mirror rows with a pbias reference,
        # against M14C's in the closed regulator
        test predict-$kit-helper-$corner "helper current at 10 mA, $corner" -body {
            verdict helper [dict get $run helper] [dict get $predicted helper_[lindex $names 1]_$corner] 1.5
        } -result holds
    }
    test predict-$kit-helper-light "helper current at 0.5 mA, tt" -body {
        verdict helper [dict get $runs [sizer::op::key tt $light] helper] [dict get $predicted helper_[lindex $names 0]_tt] 1.5
    } -result holds
}

cleanupTests
