# RULES
# Contacts are painted as their cut area, so every enclosure below is drawn.
array set rule {
    cut              0.17
    cut_to_gate      0.055
    diff_over_cut    0.06
    poly_endcap      0.13
    li_over_cut      0.08
    m1_over_cut      0.03
    m1_over_cut_end  0.06
    via_width        0.26
    m1_over_via      0.03
    poly_over_cut    0.05
    poly_over_cut_end 0.08
    strip_to_diff    0.20
    strip_height     0.27
    gate_gap         0.67
    tap_height       0.41
    tap_over_cut     0.12
    tap_to_diff      0.27
    well_over_diff   0.20
    diff_space       0.27
    poly_space       0.21
    m1_space         0.14
    bar_width        0.20
}

# BOXES
proc grid {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc paint_port {name layer x1 y1 x2 y2 index} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make $index
    port class inout
    port use signal
}

# CONTACT COLUMNS
# One diffusion contact column with its li, mcon and met1 strap. The strap is
# one via wide so that via1 can land anywhere along it.
proc sd_column {x y1 y2} {
    global rule
    set cut $rule(cut)
    paint_box pdiffc $x $y1 [expr {$x + $cut}] $y2
    paint_box locali $x [expr {$y1 - $rule(li_over_cut)}] [expr {$x + $cut}] [expr {$y2 + $rule(li_over_cut)}]
    paint_box viali $x $y1 [expr {$x + $cut}] $y2
    set half [expr {$rule(via_width) / 2.0}]
    set middle [expr {$x + $cut / 2.0}]
    paint_box metal1 [expr {$middle - $half}] [expr {$y1 - $rule(m1_over_cut_end)}] \
        [expr {$middle + $half}] [expr {$y2 + $rule(m1_over_cut_end)}]
}

# Via1 on the strap of the column at x, between y1 and y2.
proc strap_via {x y1 y2} {
    global rule
    set half [expr {$rule(via_width) / 2.0}]
    set middle [expr {$x + $rule(cut) / 2.0}]
    paint_box via1 [expr {$middle - $half}] $y1 [expr {$middle + $half}] $y2
}

# PFET ROW
# Fingers share their source and drain columns. Returns the left edges of the
# contact columns and of the gates, and the right edge of the diffusion.
proc pfet_row {x y gates width length} {
    global rule
    set cut $rule(cut)
    set pitch [expr {$length + $cut + 2 * $rule(cut_to_gate)}]
    set first [expr {$x + $rule(diff_over_cut)}]
    set columns {}
    set gate_edges {}
    for {set index 0} {$index <= $gates} {incr index} {
        lappend columns [expr {$first + $index * $pitch}]
    }
    foreach column [lrange $columns 0 end-1] {
        lappend gate_edges [expr {$column + $cut + $rule(cut_to_gate)}]
    }
    set right [expr {[lindex $columns end] + $cut + $rule(diff_over_cut)}]

    paint_box pdiffusion $x $y $right [expr {$y + $width}]
    set y1 [expr {$y + $rule(diff_over_cut)}]
    set y2 [expr {$y + $width - $rule(diff_over_cut)}]
    foreach column $columns {
        sd_column $column $y1 $y2
    }
    return [list $columns $gate_edges $right]
}

# PFET CHAINS
# Count chains of gates devices in series, chains to a row, every second one
# turned round so that neighbours share an end column. Rows stack up from y with
# each column's strap running through them all, and a short row goes on the side
# away from the gate strip (side "above" or "below", where the poly runs to
# strip_edge). Nested met1 bars join the columns of each node: above the rows
# around the columns that chains 0 and 1 (2 and 3, ...) share, below them around
# those of chains 1 and 2 (3 and 4, ...). The caller wires the last node. Returns
# a dict of columns, nodes (index along the chain), spans ({y1 y2} of each
# strap), gate_edges, right and top.
proc pfet_chains {x y count chains gates width length side strip_edge} {
    global rule
    set rows [expr {($count + $chains - 1) / $chains}]
    set short [expr {$side eq "above" ? 0 : $rows - 1}]
    set row_pitch [expr {$width + $rule(diff_space)}]
    set top [expr {$y + ($rows - 1) * $row_pitch + $width}]

    # ROWS
    set filled {}
    set columns {}
    set right 0.0
    for {set row 0} {$row < $rows} {incr row} {
        set in_row [expr {$row == $short ? $count - ($rows - 1) * $chains : $chains}]
        lassign [pfet_row $x [expr {$y + $row * $row_pitch}] [expr {$in_row * $gates}] $width $length] \
            row_columns row_gates row_right
        if {[llength $row_columns] > [llength $columns]} {
            set columns $row_columns
            set gate_edges $row_gates
        }
        set right [expr {max($right, $row_right)}]
        lappend filled $in_row
    }

    # STRAPS
    set half [expr {$rule(via_width) / 2.0}]
    set nodes {}
    set spans {}
    set index 0
    foreach column $columns {
        set present [lsearch -all [lmap in_row $filled {expr {$index <= $in_row * $gates}}] 1]
        set y1 [expr {$y + [lindex $present 0] * $row_pitch}]
        set y2 [expr {$y + [lindex $present end] * $row_pitch + $width}]
        set middle [expr {$column + $rule(cut) / 2.0}]
        paint_box metal1 [expr {$middle - $half}] $y1 [expr {$middle + $half}] $y2
        set turn [expr {$index % (2 * $gates)}]
        lappend nodes [expr {$turn <= $gates ? $turn : 2 * $gates - $turn}]
        lappend spans [list $y1 $y2]
        incr index
    }

    # GATES
    set index 0
    foreach edge $gate_edges {
        set present [lsearch -all [lmap in_row $filled {expr {$index / $gates < $in_row}}] 1]
        if {$side eq "above"} {
            set y1 [expr {$y + [lindex $present 0] * $row_pitch - $rule(poly_endcap)}]
            set y2 $strip_edge
        } else {
            set y1 $strip_edge
            set y2 [expr {$y + [lindex $present end] * $row_pitch + $width + $rule(poly_endcap)}]
        }
        paint_box poly $edge $y1 [expr {$edge + $length}] $y2
        incr index
    }

    # BARS
    set bar $rule(bar_width)
    set space $rule(m1_space)
    for {set boundary 1} {$boundary < $chains} {incr boundary} {
        set centre [expr {$boundary * $gates}]
        set above [expr {$boundary % 2}]
        for {set depth 1} {$depth <= $gates - !$above} {incr depth} {
            set first [expr {$centre - $depth}]
            set last [expr {$centre + $depth}]
            if {$above} {
                set y1 [expr {$top + $depth * $space + ($depth - 1) * $bar}]
                set y2 [expr {$y1 + $bar}]
            } else {
                set y2 [expr {$y - $depth * $space - ($depth - 1) * $bar}]
                set y1 [expr {$y2 - $bar}]
            }
            foreach end [list $first $last] {
                set middle [expr {[lindex $columns $end] + $rule(cut) / 2.0}]
                lassign [lindex $spans $end] span_y1 span_y2
                if {$above} {
                    paint_box metal1 [expr {$middle - $half}] $span_y2 [expr {$middle + $half}] $y2
                } else {
                    paint_box metal1 [expr {$middle - $half}] $y1 [expr {$middle + $half}] $span_y1
                }
            }
            paint_box metal1 [expr {[lindex $columns $first] + $rule(cut) / 2.0 - $half}] $y1 \
                [expr {[lindex $columns $last] + $rule(cut) / 2.0 + $half}] $y2
        }
    }
    dict create columns $columns nodes $nodes spans $spans gate_edges $gate_edges right $right top $top
}

# Depth of the bars below and above the rows of pfet_chains.
proc chain_bars {chains gates} {
    global rule
    set pitch [expr {$rule(m1_space) + $rule(bar_width)}]
    list [expr {$chains > 2 ? ($gates - 1) * $pitch : 0.0}] [expr {$chains > 1 ? $gates * $pitch : 0.0}]
}

# Poly fingers from y1 to y2.
proc gate_fingers {gate_edges length y1 y2} {
    foreach edge $gate_edges {
        paint_box poly $edge $y1 [expr {$edge + $length}] $y2
    }
}

# GATE STRIP
# Poly strip with a stacked polycont and mcon band, and met1 over it.
# Returns the met1 band as {y1 y2}.
proc gate_strip {x1 x2 y} {
    global rule
    set height $rule(strip_height)
    set cut_y1 [expr {$y + ($height - $rule(cut)) / 2.0}]
    set cut_y2 [expr {$cut_y1 + $rule(cut)}]
    set cut_x1 [expr {$x1 + $rule(poly_over_cut_end)}]
    set cut_x2 [expr {$x2 - $rule(poly_over_cut_end)}]
    paint_box poly $x1 $y $x2 [expr {$y + $height}]
    paint_box polycont $cut_x1 $cut_y1 $cut_x2 $cut_y2
    paint_box locali [expr {$cut_x1 - $rule(li_over_cut)}] $cut_y1 [expr {$cut_x2 + $rule(li_over_cut)}] $cut_y2
    paint_box viali $cut_x1 $cut_y1 $cut_x2 $cut_y2
    set band_y1 [expr {$cut_y1 - $rule(m1_over_cut)}]
    set band_y2 [expr {$cut_y2 + $rule(m1_over_cut)}]
    paint_box metal1 [expr {$cut_x1 - $rule(m1_over_cut_end)}] $band_y1 [expr {$cut_x2 + $rule(m1_over_cut_end)}] $band_y2
    return [list $band_y1 $band_y2]
}

# N-TAP ROW
# Tap diffusion from x1 to x2 with li along it, and met1 with via1 only over the
# given pieces {x1 x2 ...}, so that met1 can leave room for other nets.
proc ntap_row {x1 x2 y pieces} {
    global rule
    set top [expr {$y + $rule(tap_height)}]
    set cut_y1 [expr {$y + $rule(tap_over_cut)}]
    set cut_y2 [expr {$top - $rule(tap_over_cut)}]
    set via_y1 [expr {($y + $top - $rule(via_width)) / 2.0}]
    set via_y2 [expr {$via_y1 + $rule(via_width)}]
    set tap_x1 [expr {$x1 + $rule(tap_over_cut)}]
    set tap_x2 [expr {$x2 - $rule(tap_over_cut)}]
    paint_box nsubdiff $x1 $y $x2 $top
    paint_box nsubdiffcont $tap_x1 $cut_y1 $tap_x2 $cut_y2
    paint_box locali [expr {$tap_x1 - $rule(li_over_cut)}] $cut_y1 [expr {$tap_x2 + $rule(li_over_cut)}] $cut_y2
    foreach {piece_x1 piece_x2} $pieces {
        set cut_x1 [expr {max($piece_x1, $tap_x1) + $rule(m1_over_cut_end)}]
        set cut_x2 [expr {min($piece_x2, $tap_x2) - $rule(m1_over_cut_end)}]
        paint_box viali $cut_x1 $cut_y1 $cut_x2 $cut_y2
        paint_box metal1 $piece_x1 $via_y1 $piece_x2 $via_y2
        paint_box via1 [expr {$piece_x1 + $rule(m1_over_via)}] $via_y1 [expr {$piece_x2 - $rule(m1_over_via)}] $via_y2
    }
}

# MIM ARRAY
# units of cap_mim_m3_1, each unit_w by unit_l, in rows: the top plates (met4) are
# joined by bars to the port top, the bottom plates (met3) by their tiles to the
# port bottom.
proc draw_mim_array {unit_w unit_l units} {

    set gap      1.5    ;# between top plates, met3 fills it
    set cc_inset 0.2    ;# capm past the mimcc area, as the kit draws it
    set bar [expr {min(5.0, $unit_w, $unit_l)}]    ;# met4 joining the top plates

    set columns [expr {int(ceil(sqrt($units)))}]
    set rows [expr {($units + $columns - 1) / $columns}]
    set pitch_x [expr {$unit_w + $gap}]
    set pitch_y [expr {$unit_l + $gap}]

    # UNITS
    # Each unit sits in a tile of met3, so the tiles join into one bottom plate.
    for {set index 0} {$index < $units} {incr index} {
        set column [expr {$index % $columns}]
        set row [expr {$index / $columns}]
        set tile_x [expr {$column * $pitch_x}]
        set tile_y [expr {$row * $pitch_y}]
        set x1 [expr {$tile_x + $gap / 2.0}]
        set y1 [expr {$tile_y + $gap / 2.0}]
        set x2 [expr {$x1 + $unit_w}]
        set y2 [expr {$y1 + $unit_l}]
        paint_box metal3 $tile_x $tile_y [expr {$tile_x + $pitch_x}] [expr {$tile_y + $pitch_y}]
        paint_box mimcap $x1 $y1 $x2 $y2
        paint_box mimcapcontact [expr {$x1 + $cc_inset}] [expr {$y1 + $cc_inset}] \
            [expr {$x2 - $cc_inset}] [expr {$y2 - $cc_inset}]
        paint_box metal4 $x1 $y1 $x2 $y2
    }

    # TOP PLATE BARS
    # Bars run along every row and up the first column.
    set half [expr {$bar / 2.0}]
    for {set row 0} {$row < $rows} {incr row} {
        set in_row [expr {min($columns, $units - $row * $columns)}]
        set middle [expr {$row * $pitch_y + $pitch_y / 2.0}]
        paint_box metal4 [expr {$gap / 2.0}] [expr {$middle - $half}] \
            [expr {$in_row * $pitch_x - $gap / 2.0}] [expr {$middle + $half}]
    }
    set middle [expr {$pitch_x / 2.0}]
    paint_box metal4 [expr {$middle - $half}] [expr {$gap / 2.0}] \
        [expr {$middle + $half}] [expr {$rows * $pitch_y - $gap / 2.0}]

    # PORTS
    set middle_x [expr {$pitch_x / 2.0}]
    set middle_y [expr {$pitch_y / 2.0}]
    set half [expr {$bar / 4.0}]
    paint_port top metal4 [expr {$middle_x - $half}] [expr {$middle_y - $half}] \
        [expr {$middle_x + $half}] [expr {$middle_y + $half}] 1
    paint_port bottom metal3 0 [expr {$middle_y - $half}] [expr {$gap / 2.0}] [expr {$middle_y + $half}] 2
}
