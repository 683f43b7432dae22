proc draw_ldo_pass_sky130 {} {
    global param rule
    set length  $param(mp_l)
    set width   $param(mp_finger_w)
    set fingers $param(mp_fingers)
    set m14_width $param(m14_w)
    set m14_stack $param(m14_stack)
    set copies $param(m14a_copies)
    set units  $param(M14C_m)
    set series $param(M14C_series)
    set unit_w $param(unit_w)
    set unit_l $param(unit_l)

    set spine      4.0    ;# vin and vout met2 spines
    set gate_spine 1.0
    set m2_gap     0.4
    set edge       0.2    ;# n-well past the taps

    set pitch [expr {$length + $rule(cut) + 2 * $rule(cut_to_gate)}]
    set unit_pitch [expr {$unit_l + $rule(cut) + 2 * $rule(cut_to_gate)}]
    set row_extra [expr {$rule(cut) + 2 * $rule(diff_over_cut)}]
    set pair_pitch [expr {$rule(tap_height) + 2 * $rule(tap_to_diff) + 2 * $width + $rule(gate_gap)}]
    set band_low  [expr {($rule(strip_height) - $rule(cut)) / 2.0 - $rule(m1_over_cut)}]
    set band_high [expr {($rule(strip_height) + $rule(cut)) / 2.0 + $rule(m1_over_cut)}]

    # M14 COLUMN
    # M14 sits under the vin spine, left of the gate spine, with M14A above it on
    # the same gate strip and M14C above that.
    set m14_x 0.6
    set m14_y [expr {$edge + $rule(tap_height) + $rule(tap_to_diff)}]
    set m14_right [expr {$m14_x + $m14_stack * $pitch + $row_extra}]
    set m14_strip [expr {$m14_y + $m14_width + $rule(strip_to_diff)}]
    set top_margin [expr {$rule(tap_height) + $rule(tap_to_diff) + $edge}]

    # HELPER PLAN
    # One plan for each count of M14C chains to a row, from one up: {chains top
    # right m14c_y bias_y}, where top is that of its pbias strip.
    set plans {}
    if {$copies > 0} {
        lassign [chain_bars $copies $m14_stack] m14a_below m14a_above
        set m14a_y [expr {max($m14_strip + $rule(strip_height) + $rule(strip_to_diff), \
            $m14_strip + $band_high + $rule(m1_space) + $m14a_below)}]
        set m14a_top [expr {$m14a_y + $m14_width}]
        set m14a_right [expr {$m14_x + $copies * $m14_stack * $pitch + $row_extra}]
        for {set chains 1} {$chains <= $units} {incr chains} {
            lassign [chain_bars $chains $series] m14c_below m14c_above
            set m14c_y [expr {max($m14a_top + 2 * $rule(poly_endcap) + $rule(poly_space), \
                $m14a_top + $m14a_above + $rule(m1_space) + $m14c_below)}]
            set m14c_rows [expr {($units + $chains - 1) / $chains}]
            set m14c_top [expr {$m14c_y + $m14c_rows * $unit_w + ($m14c_rows - 1) * $rule(diff_space)}]
            set bias_y [expr {max($m14c_top + $rule(strip_to_diff), $m14c_top + $m14c_above + $rule(m1_space) - $band_low)}]
            set m14c_right [expr {$m14_x + $chains * $series * $unit_pitch + $row_extra}]
            lappend plans [list $chains [expr {$bias_y + $rule(strip_height)}] \
                [expr {max($m14_right, $m14a_right, $m14c_right)}] $m14c_y $bias_y]
        }
    } else {
        lappend plans [list 0 [expr {$m14_strip + $rule(strip_height)}] $m14_right {} {}]
    }

    # ROW COUNT
    # An even number of rows, the one that keeps the cell closest to square. The
    # helper takes no part, so that MP's array does not move with its counts.
    set rows_x [expr {max($edge + $spine + 1.9, $m14_right + 2.2)}]
    set best {}
    for {set rows 2} {$rows <= max(2, $fingers)} {incr rows 2} {
        set most [expr {($fingers + $rows - 1) / $rows}]
        set cell_w [expr {$rows_x + $most * $pitch + $row_extra + 0.6 + $spine}]
        set cell_h [expr {2 * $edge + $rule(tap_height) + $rows / 2 * $pair_pitch}]
        set skew [expr {abs(log($cell_w / $cell_h))}]
        if {$best eq {} || $skew < [lindex $best 1]} {
            set best [list $rows $skew]
        }
    }
    set rows [lindex $best 0]
    set cell_h [expr {2 * $edge + $rule(tap_height) + $rows / 2 * $pair_pitch}]

    # HELPER FIT
    # M14C takes the fewest chains to a row that fit under the top tap row.
    set plan {}
    foreach candidate $plans {
        if {[lindex $candidate 1] <= $cell_h - $top_margin} {
            set plan $candidate
            break
        }
    }
    if {$plan eq {}} {
        error "M14A and M14C do not fit in a cell $cell_h um high"
    }
    lassign $plan chains helper_top helper_right m14c_y bias_y
    set pairs [expr {$rows / 2}]
    set base [expr {$fingers / $rows}]
    set extra [expr {$fingers % $rows}]
    set rows_x [expr {max($rows_x, $helper_right + 2.2)}]
    set vin_right [expr {$rows_x - 1.9}]
    set gate_x1 [expr {$rows_x - 1.4}]
    set gate_x2 [expr {$gate_x1 + $gate_spine}]

    # MP ROWS
    # Pairs of rows face a shared gate strip, and a tap row runs between pairs.
    # Columns alternate vin (even) and vout (odd).
    set rows_right 0.0
    set row_y {}
    for {set pair 0} {$pair < $pairs} {incr pair} {
        set tap_y [expr {$edge + $pair * $pair_pitch}]
        set a_y [expr {$tap_y + $rule(tap_height) + $rule(tap_to_diff)}]
        set strip_y [expr {$a_y + $width + $rule(strip_to_diff)}]
        set b_y [expr {$a_y + $width + $rule(gate_gap)}]
        set strip_x1 {}
        set strip_x2 {}
        foreach side {a b} y [list $a_y $b_y] {
            set row [expr {2 * $pair + ($side eq "b")}]
            set gates [expr {$base + ($row < $extra)}]
            lassign [pfet_row $rows_x $y $gates $width $length] columns gate_edges right
            set rows_right [expr {max($rows_right, $right)}]
            lappend row_y $y
            set strip_x1 [expr {$strip_x1 eq {} ? [lindex $gate_edges 0] : min($strip_x1, [lindex $gate_edges 0])}]
            set strip_x2 [expr {$strip_x2 eq {} ? [lindex $gate_edges end] + $length : max($strip_x2, [lindex $gate_edges end] + $length)}]
            if {$side eq "a"} {
                gate_fingers $gate_edges $length [expr {$y - $rule(poly_endcap)}] [expr {$strip_y + $rule(strip_height)}]
            } else {
                gate_fingers $gate_edges $length $strip_y [expr {$y + $width + $rule(poly_endcap)}]
            }

            # straps to the stripes
            set middle [expr {$y + $width / 2.0}]
            set low  [list [expr {$y + $rule(m1_over_via)}] [expr {$middle - $m2_gap / 2.0}]]
            set high [list [expr {$middle + $m2_gap / 2.0}] [expr {$y + $width - $rule(m1_over_via)}]]
            set vin_span  [expr {$side eq "a" ? $low : $high}]
            set vout_span [expr {$side eq "a" ? $high : $low}]
            set index 0
            foreach column $columns {
                strap_via $column {*}[expr {$index % 2 ? $vout_span : $vin_span}]
                incr index
            }
        }
        set band [gate_strip $strip_x1 $strip_x2 $strip_y]
        paint_box metal1 $gate_x1 [lindex $band 0] $strip_x2 [lindex $band 1]
    }

    # M14
    # A stack of equal devices: the first source to vin, the last drain and
    # every gate to the gate net.
    lassign [pfet_row $m14_x $m14_y $m14_stack $m14_width $length] columns gate_edges right
    set strip_x1 [expr {[lindex $gate_edges 0] - 0.1}]
    set strip_x2 [expr {[lindex $gate_edges end] + $length + 0.1}]
    gate_fingers $gate_edges $length [expr {$m14_y - $rule(poly_endcap)}] [expr {$m14_strip + $rule(strip_height)}]

    # M14A
    # The copies of the stack side by side in one row, from s14a down to the gate,
    # with their fingers down to M14's strip.
    if {$copies > 0} {
        set m14a [pfet_chains $m14_x $m14a_y $copies $copies $m14_stack $m14_width $length below $m14_strip]
        set strip_x2 [expr {max($strip_x2, [lindex [dict get $m14a gate_edges] end] + $length + 0.1)}]
    }
    set band [gate_strip $strip_x1 $strip_x2 $m14_strip]
    paint_box metal1 $strip_x1 [lindex $band 0] $gate_x2 [lindex $band 1]
    set drain [expr {[lindex $columns end] + $rule(cut) / 2.0}]
    paint_box metal1 [expr {$drain - $rule(via_width) / 2.0}] [expr {$m14_y + $m14_width}] \
        [expr {$drain + $rule(via_width) / 2.0}] [lindex $band 1]
    strap_via [lindex $columns 0] [expr {$m14_y + $rule(m1_over_via)}] [expr {$m14_y + $m14_width - $rule(m1_over_via)}]

    # M14A drains down to the band
    set half [expr {$rule(via_width) / 2.0}]
    if {$copies > 0} {
        foreach column [dict get $m14a columns] node [dict get $m14a nodes] span [dict get $m14a spans] {
            if {$node != $m14_stack} continue
            set middle [expr {$column + $rule(cut) / 2.0}]
            paint_box metal1 [expr {$middle - $half}] [lindex $band 0] [expr {$middle + $half}] [lindex $span 0]
        }
    }

    # M14C
    # Units in chains from vin down to s14a, with every gate on pbias through a
    # strip on top, whose met1 runs out to the left edge for the port.
    if {$copies > 0} {
        set m14c [pfet_chains $m14_x $m14c_y $units $chains $series $unit_w $unit_l above \
            [expr {$bias_y + $rule(strip_height)}]]
        set bias_x1 [expr {[lindex [dict get $m14c gate_edges] 0] - 0.1}]
        set bias_x2 [expr {[lindex [dict get $m14c gate_edges] end] + $unit_l + 0.1}]
        set bias_band [gate_strip $bias_x1 $bias_x2 $bias_y]
        paint_box metal1 0 [lindex $bias_band 0] $bias_x2 [lindex $bias_band 1]
        foreach column [dict get $m14c columns] node [dict get $m14c nodes] span [dict get $m14c spans] {
            if {$node != $series} continue
            strap_via $column [expr {[lindex $span 0] + $rule(m1_over_via)}] [expr {[lindex $span 1] - $rule(m1_over_via)}]
        }

        # s14a, the first column of both
        set middle [expr {[lindex [dict get $m14a columns] 0] + $rule(cut) / 2.0}]
        paint_box metal1 [expr {$middle - $half}] [lindex [dict get $m14a spans] 0 1] \
            [expr {$middle + $half}] [lindex [dict get $m14c spans] 0 0]
    } else {
        set bias_band [list [expr {$helper_top + 0.3}] [expr {$helper_top + 0.6}]]
        paint_box metal1 0 [lindex $bias_band 0] 0.5 [lindex $bias_band 1]
    }

    # TAP ROWS
    # Met1 on the taps breaks at the gate spine and joins vin through via1. A tap
    # row that the helper crosses starts at the right edge of the vin spine.
    set tap_x2 [expr {$rows_right + 0.3}]
    set left [list [expr {$edge + 0.1}] [expr {$vin_right - 0.1}]]
    set pieces [list [expr {$rows_x - 0.1}] [expr {$rows_right + 0.1}]]
    for {set pair 0} {$pair <= $pairs} {incr pair} {
        set tap_y [expr {$edge + $pair * $pair_pitch}]
        if {$pair > 0 && $pair < $pairs && $tap_y < $helper_top + $rule(tap_to_diff)} {
            ntap_row $vin_right $tap_x2 $tap_y $pieces
        } else {
            ntap_row $edge $tap_x2 $tap_y [concat $left $pieces]
        }
    }
    set cell_h [expr {2 * $edge + $rule(tap_height) + $pairs * $pair_pitch}]
    set well_x2 [expr {$tap_x2 + $edge}]
    paint_box nwell 0 0 $well_x2 $cell_h

    # GATE SPINE
    # It runs the full height, so the gate can be reached from either end.
    paint_box metal1 $gate_x1 0 $gate_x2 $cell_h

    # MET2 STRIPES
    # vin stripes cover the tap rows, vout stripes the gate strips.
    set vin_x2 [expr {$rows_right + 0.1}]
    set vout_x1 [expr {$vin_x2 + 0.5}]
    set vout_x2 [expr {$vout_x1 + $spine}]
    set middles [lmap y $row_y {expr {$y + $width / 2.0}}]
    for {set pair 0} {$pair <= $pairs} {incr pair} {
        set y1 [expr {$pair == 0 ? 0 : [lindex $middles [expr {2 * $pair - 1}]] + $m2_gap / 2.0}]
        set y2 [expr {$pair == $pairs ? $cell_h : [lindex $middles [expr {2 * $pair}]] - $m2_gap / 2.0}]
        paint_box metal2 0 $y1 $vin_x2 $y2
    }
    for {set pair 0} {$pair < $pairs} {incr pair} {
        set y1 [expr {[lindex $middles [expr {2 * $pair}]] + $m2_gap / 2.0}]
        set y2 [expr {[lindex $middles [expr {2 * $pair + 1}]] - $m2_gap / 2.0}]
        paint_box metal2 [expr {$rows_x - 0.1}] $y1 $vout_x2 $y2
    }

    # SPINES AND PORTS
    paint_box metal2 0 0 $vin_right $cell_h
    paint_box metal2 $vout_x1 0 $vout_x2 $cell_h
    set middle [expr {$cell_h / 2.0}]
    paint_port vin metal2 0 [expr {$middle - 1}] $vin_right [expr {$middle + 1}] 1
    paint_port gate metal1 $gate_x1 [expr {$middle - 1}] $gate_x2 [expr {$middle + 1}] 2
    paint_port vout metal2 $vout_x1 [expr {$middle - 1}] $vout_x2 [expr {$middle + 1}] 3
    paint_port pbias metal1 0 [lindex $bias_band 0] 0.4 [lindex $bias_band 1] 4
}
