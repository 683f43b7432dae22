proc draw_ldo_pass_sky130 {} {
    global param rule
    set length  $param(mp_l)
    set width   $param(mp_finger_w)
    set fingers $param(mp_fingers)
    set m14_width $param(m14_w)
    set m14_stack $param(m14_stack)

    set spine      4.0    ;# vin and vout met2 spines
    set gate_spine 1.0
    set m2_gap     0.4
    set edge       0.2    ;# n-well past the taps

    set pitch [expr {$length + $rule(cut) + 2 * $rule(cut_to_gate)}]
    set row_extra [expr {$rule(cut) + 2 * $rule(diff_over_cut)}]
    set pair_pitch [expr {$rule(tap_height) + 2 * $rule(tap_to_diff) + 2 * $width + $rule(gate_gap)}]

    # M14 COLUMN
    # M14 sits under the vin spine, left of the gate spine.
    set m14_x 0.6
    set m14_right [expr {$m14_x + $m14_stack * $pitch + $row_extra}]
    set rows_x [expr {max($edge + $spine + 1.9, $m14_right + 2.2)}]
    set vin_right [expr {$rows_x - 1.9}]
    set gate_x1 [expr {$rows_x - 1.4}]
    set gate_x2 [expr {$gate_x1 + $gate_spine}]

    # ROW COUNT
    # An even number of rows, the one that keeps the cell closest to square.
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
    set pairs [expr {$rows / 2}]
    set base [expr {$fingers / $rows}]
    set extra [expr {$fingers % $rows}]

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
    set m14_y [expr {$edge + $rule(tap_height) + $rule(tap_to_diff)}]
    lassign [pfet_row $m14_x $m14_y $m14_stack $m14_width $length] columns gate_edges right
    set strip_y [expr {$m14_y + $m14_width + $rule(strip_to_diff)}]
    set strip_x1 [expr {[lindex $gate_edges 0] - 0.1}]
    set strip_x2 [expr {[lindex $gate_edges end] + $length + 0.1}]
    gate_fingers $gate_edges $length [expr {$m14_y - $rule(poly_endcap)}] [expr {$strip_y + $rule(strip_height)}]
    set band [gate_strip $strip_x1 $strip_x2 $strip_y]
    paint_box metal1 $strip_x1 [lindex $band 0] $gate_x2 [lindex $band 1]
    set drain [expr {[lindex $columns end] + $rule(cut) / 2.0}]
    paint_box metal1 [expr {$drain - $rule(via_width) / 2.0}] [expr {$m14_y + $m14_width}] \
        [expr {$drain + $rule(via_width) / 2.0}] [lindex $band 1]
    strap_via [lindex $columns 0] [expr {$m14_y + $rule(m1_over_via)}] [expr {$m14_y + $m14_width - $rule(m1_over_via)}]

    # TAP ROWS
    # Met1 on the taps breaks at the gate spine and joins vin through via1.
    set tap_x2 [expr {$rows_right + 0.3}]
    set pieces [list [expr {$edge + 0.1}] [expr {$vin_right - 0.1}] [expr {$rows_x - 0.1}] [expr {$rows_right + 0.1}]]
    for {set pair 0} {$pair <= $pairs} {incr pair} {
        ntap_row $edge $tap_x2 [expr {$edge + $pair * $pair_pitch}] $pieces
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
}
