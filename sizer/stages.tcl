# BIAS POINTS
# Each corner runs at the bias that the bias block's own run gives there, as a
# factor on the reference current (the spread's entry bias).
proc sizer::size::bias_points {spread corner} {
    if {![dict exists $spread bias $corner factor]} {
        error "no bias run at $corner"
    }
    list simulated [dict get $spread bias $corner factor]
}

# Stage 1 and stage 2 at tt, times the bias factor, and the bias block's own
# current: the budget of the choices when no run gives it.
proc sizer::size::rest_current {choices {factor 1.0} {block ""}} {
    if {$block eq ""} {
        set block [expr {$factor * ([dict get $choices bias_core] + [dict get $choices bias_legs])}]
    }
    set stages [expr {[dict get $choices ib1] + [dict get $choices ib2] + 2 * [dict get $choices branch]}]
    expr {$block + $stages * $factor}
}

# The bias block's current at a corner of the spread, or nothing.
proc sizer::size::block_current {spread corner} {
    if {[dict exists $spread bias $corner block]} {
        return [dict get $spread bias $corner block]
    }
    return ""
}

# MIRROR OF M12 AND M13
# Relative sigma of the M13 current against M12's: the gate-voltage sigma of each
# side, times gm/ID at the mirror's point. The mismatch table holds pairs, so one
# device has its pair's sigma over the square root of two.
proc sizer::size::mirror_sigma {kit gm_id area12 area13} {
    set single12 [expr {[sizer::mismatch::sigma $kit nfet $area12] / sqrt(2)}]
    set single13 [expr {[sizer::mismatch::sigma $kit nfet $area13] / sqrt(2)}]
    expr {$gm_id * hypot($single12, $single13) * 1e-3}
}

# Largest nfet gate area of the kit's mismatch table.
proc sizer::size::mirror_area_limit {kit} {
    set largest 0.0
    foreach row [sizer::mismatch::load $kit] {
        if {[dict get $row device] eq "nfet"} {
            set largest [expr {max($largest, [dict get $row area_um2])}]
        }
    }
    return $largest
}

# STAGE 2 AT ONE POINT
# IB2 splits into the diode M12, which carries I13 over the mirror ratio, and M11,
# which keeps the rest. Gain and out2 pole follow Section IV-B of the reference
# paper, with M13's gate on out2. Where the drawing has the cascode M15 between the
# M11 drain and out2, the drains of M11 and MB2 reach out2 through it.
proc sizer::size::stage2 {kit corner choices shapes ib2 i12} {
    set i11 [expr {$ib2 - $i12}]
    set point [dict create ib2 $ib2 i12 $i12 i11 $i11 gain 0.0 pole 0.0 gm_id12 0.0]
    set m12 [device $kit $corner $choices $shapes M12 $i12]
    dict set point gm_id12 [dict get $m12 gm_id]
    if {$i11 <= 0} {
        return $point
    }
    set ratio [expr {[dict get $shapes M13 parallel] / double([dict get $shapes M12 parallel])}]
    set m11 [device $kit $corner $choices $shapes M11 $i11]
    set m13 [device $kit $corner $choices $shapes M13 [expr {$i12 * $ratio}]]
    set mb2 [device $kit $corner $choices $shapes MB2 $ib2]
    set gout [expr {[dict get $m11 gds] + [dict get $mb2 gds]}]
    if {[dict exists $shapes M15]} {
        set m15 [device $kit $corner $choices $shapes M15 $i12]
        set gout [sizer::eq::cascoded $gout [dict get $m15 gm] [dict get $m15 gds]]
    }
    lassign [sizer::eq::wideband_stage [dict get $m11 gm] [dict get $m12 gm] $gout \
        [expr {[dict get $m12 cgg] + [dict get $m13 cgg]}]] gain pole
    dict merge $point [dict create gain $gain pole $pole]
}

# BUDGET POINT
# One corner at one bias factor, at the heavy load: I13 at +3 sigma of the mirror run's
# spread, and the M13:M12 mirror at -3 sigma, so M12 takes the most of IB2 that it
# can. The largest sink is IB2 times the ratio, with the mirror's error.
proc sizer::size::budget_point {kit choices shapes row spread bias factor} {
    set corner [dict get $row corner]
    set ratio [expr {[dict get $shapes M13 parallel] / double([dict get $shapes M12 parallel])}]
    set ib2 [expr {$factor * [dict get $choices ib2]}]
    set need [expr {[dict get $row i13_1] * (1 + 3 * [dict get $spread relative_1])}]

    set guess [stage2 $kit $corner $choices $shapes $ib2 [expr {$need / $ratio}]]
    set sigma [mirror_sigma $kit [dict get $guess gm_id12] [area $choices $shapes M12] [area $choices $shapes M13]]
    set low [expr {1 - 3 * $sigma}]
    if {$low <= 0} {
        error "the M13:M12 mirror's sigma of [format %.3f $sigma] leaves no current at -3 sigma"
    }
    set point [stage2 $kit $corner $choices $shapes $ib2 [expr {$need / ($ratio * $low)}]]
    set iq {}
    foreach index {0 1} {
        lappend iq [expr {[rest_current $choices $factor [block_current $spread $corner]] \
            + [dict get $row i13_$index] * (1 + 3 * [dict get $spread relative_$index])}]
    }
    dict merge $point [dict create corner $corner bias $bias factor $factor need $need \
        sink [expr {$ib2 * $ratio * $low}] mirror_sigma $sigma iq $iq]
}

proc sizer::size::budget_points {kit choices shapes rows spread} {
    set points {}
    foreach row $rows {
        foreach {bias factor} [bias_points $spread [dict get $row corner]] {
            lappend points [budget_point $kit $choices $shapes $row $spread $bias $factor]
        }
    }
    return $points
}

proc sizer::size::budget_ok {point} {
    expr {[dict get $point sink] >= [dict get $point need]}
}

# STAGE 3
# M12 and M13 are stacks of the same series count. A drawing holds when every budget
# point meets the sink. For each ratio from 2 up, of the M12 counts that hold, the
# one with the highest least out2 pole at the light load is kept, because M12
# carries only I13 over the ratio there and M13's gate loads out2. Returns the kept
# drawings, least ratio first, at most ratio_candidates of them: the compensation
# search takes the first whose PSR and loop gain hold, since a higher ratio buys PSR
# at 10 mA with light-load phase.
proc sizer::size::stage3 {kit choices shapes rows spread} {
    set series [dict get $choices m12_series]
    set limit [mirror_area_limit $kit]
    set unit [expr {[dict get $choices unit_w] * [dict get $choices unit_l]}]
    set wanted [expr {int([dict get $choices ratio_candidates])}]
    set drawings {}
    set tried 0
    for {set ratio 2} {$ratio * $series * $unit <= $limit && [llength $drawings] < $wanted} {incr ratio} {
        set best ""
        for {set n12 1} {$n12 <= 8 && $n12 * $ratio * $series * $unit <= $limit} {incr n12} {
            dict set shapes M12 [shape nfet $n12 $series]
            dict set shapes M13 [shape nfet [expr {$n12 * $ratio}] $series]
            incr tried
            set candidate [drawing $kit $choices $shapes $rows $spread]
            if {$candidate eq "" || ![dict get $candidate holds]} continue
            dict set candidate n12 $n12
            dict set candidate ratio $ratio
            if {$best eq "" || [dict get $candidate pole] > [dict get $best pole]} {
                set best $candidate
            }
        }
        if {$best ne ""} {
            lappend drawings $best
        }
    }
    if {![llength $drawings]} {
        error "no M13:M12 drawing of the $kit mismatch table sinks I13 at every budget point ($tried tried)"
    }
    return $drawings
}

# One drawing of M12 and M13 at every budget point and at the nominal bias. A
# drawing that puts M12 below its table (under the current the device leaks at
# VGS = 0 on a hot corner, where the diode can't hold out2) returns nothing.
proc sizer::size::drawing {kit choices shapes rows spread} {
    if {[catch {
        set points [budget_points $kit $choices $shapes $rows $spread]
        set nominal [stage2_nominal $kit $choices $shapes $rows]
    } message options]} {
        if {[string match "point outside the table*" $message]} {
            return ""
        }
        return -options $options $message
    }
    set holds 1
    foreach point $points {
        if {![budget_ok $point]} { set holds 0 }
    }
    set poles {}
    foreach entry $nominal {
        if {[dict get $entry load] == 0} { lappend poles [dict get $entry pole] }
    }
    dict create points $points nominal $nominal holds $holds pole [tcl::mathfunc::min {*}$poles]
}

# Stage 2 at the nominal bias and no mismatch, both loads, every corner, with the
# inner loop that it closes at the heavy load: stage 2, M13 into the M14 diode, and MP's gm
# into its own ro.
proc sizer::size::stage2_nominal {kit choices shapes rows} {
    set ratio [expr {[dict get $shapes M13 parallel] / double([dict get $shapes M12 parallel])}]
    set entries {}
    foreach row $rows {
        set corner [dict get $row corner]
        foreach index {0 1} {
            set i13 [dict get $row i13_$index]
            set point [stage2 $kit $corner $choices $shapes [dict get $choices ib2] [expr {$i13 / $ratio}]]
            set m13 [device $kit $corner $choices $shapes M13 $i13]
            set third [expr {[dict get $m13 gm] / ([dict get $row g14_$index] + [dict get $m13 gds])}]
            set pass [expr {[dict get $row gmp_$index] / [dict get $row gdsp_$index]}]
            lappend entries [dict merge $point [dict create corner $corner load $index stage3 $third \
                pass $pass inner [expr {[dict get $point gain] * $third * $pass}]]]
        }
    }
    return $entries
}

# SPREAD OF I13
# Mismatch samples of the MP and M14 pair at tt.
proc sizer::size::i13_spread {kit choices fingers m14_width stack rows samples work jobs} {
    set netlist [sizer::decks::pair_netlist $kit $choices $fingers $m14_width $stack [file join $work pair.spice]]
    set row [lindex $rows [lsearch -index 1 $rows tt]]
    set corner [sizer::limits::kit_corner $kit tt]
    sizer::pass::mismatch_spread $kit $corner $netlist [sizer::kit::get $kit vout] $row $samples $work $jobs
}
