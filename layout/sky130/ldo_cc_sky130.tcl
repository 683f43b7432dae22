proc draw_ldo_cc_sky130 {} {
    global param
    set unit_w $param(cc_unit_w)
    set unit_l $param(cc_unit_l)
    set units  $param(cc_units)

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
