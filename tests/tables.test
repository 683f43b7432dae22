source [file join [file dirname [info script]] common.tcl]

set cases [file join $root tests cases]
set small [sizer::table::load [file join $cases small_sky130.tbl]]
set small_ihp [sizer::table::load [file join $cases small_ihp.tbl]]

# A table of the given rows in the scratch folder $name.
proc scratch_table {name rows} {
    set path [file join [scratch $name] table.tbl]
    sizer::table::write $path {kit sky130 corner tt device sky130_fd_pr__nfet_01v8 l 0.15 vds 0.85
        columns {vgs id_w gm_id gm_gds vdsat cgg_w}} $rows
    return $path
}

proc spill {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# One device at one bias, in the table's sense (magnitudes, VSB = 0). ID and VDSsat
# come from an operating point, gm and gds from steps of 5 mV on the gate and the
# drain, and the gate capacitance from an .ac at 1 MHz as -imag(i(vg)) / (2 pi f).
proc direct {kit corner kind l vgs vds name} {
    set facts [sizer::limits::kit_corner $kit $corner]
    set device [sizer::kit::get $kit $kind]
    set width [sizer::kit::get $kit width]
    lassign [sizer::kit::get $kit probe] letter params
    set sign [expr {$kind eq "pfet" ? -1 : 1}]
    set step 0.005
    set lines [list "* direct point, $kit $corner $device L=$l" \
        [sizer::kit::models $kit $facts] ".temp [dict get $facts temp]" \
        "vd d 0 [expr {$sign * $vds}]" "vg g 0 dc [expr {$sign * $vgs}] ac 1" \
        "xm d g 0 0 [sizer::kit::instance $kit $kind $width $l]" \
        ".control" "op" "echo \"fig: id = \$&i(vd)\"" \
        "echo \"fig: vdsat = \$&@$letter.xm.$letter$device\[[lindex $params 3]\]\""]
    foreach {figure source value rest} [list \
            gate_up vg [expr {$vgs + $step}] $vgs  gate_down vg [expr {$vgs - $step}] $vgs \
            drain_up vd [expr {$vds + $step}] $vds  drain_down vd [expr {$vds - $step}] $vds] {
        lappend lines "alter $source dc = [expr {$sign * $value}]" "op" \
            "echo \"fig: $figure = \$&i(vd)\"" "alter $source dc = [expr {$sign * $rest}]"
    }
    lappend lines "ac lin 1 1e6 1e6" "let cgg = -imag(i(vg)) / (2 * pi * 1e6)" \
        "echo \"fig: cgg = \$&cgg\"" ".endc" ".end"
    set dir [scratch $name]
    sizer::spice::prepare $dir $kit [join $lines \n]\n
    set figures [sizer::spice::figures [dict get [sizer::spice::run [list $dir]] $dir] \
        {id vdsat gate_up gate_down drain_up drain_down cgg} "direct run $name"]
    dict with figures {
        set id [expr {abs($id)}]
        set gm [expr {abs($gate_up - $gate_down) / (2 * $step)}]
        set gds [expr {abs($drain_up - $drain_down) / (2 * $step)}]
        return [dict create id_w [expr {$id / $width}] gm_id [expr {$gm / $id}] \
            gm_gds [expr {$gm / $gds}] vdsat [expr {abs($vdsat)}] cgg_w [expr {$cgg / $width}]]
    }
}

# READER
test table-round-trip {a table written back reads the same} -body {
    set copy [file join [scratch tables] copy.tbl]
    sizer::table::write $copy [dict get $small header] [dict get $small rows]
    set again [sizer::table::load $copy]
    list [expr {[dict get $again header] eq [dict get $small header]}] \
         [expr {[dict get $again rows] eq [dict get $small rows]}]
} -result {1 1}

test table-interpolate-vgs {halfway between 0.7 V and 0.8 V, by hand} -body {
    # id_w (4.11227e-06 + 1.74434e-05) / 2, gm_id (17.0566 + 12.0922) / 2
    set point [sizer::table::lookup $small vgs 0.75]
    list [format %.6g [dict get $point id_w]] [format %.4f [dict get $point gm_id]]
} -result {1.07778e-05 14.5744}

test table-interpolate-gmid {by gm/ID the same point comes back} -body {
    format %.4f [dict get [sizer::table::lookup $small gm_id 14.5744] vgs]
} -result 0.7500

test table-outside-high {a point just above the table fails} -body {
    sizer::table::lookup $small vgs 1.001
} -returnCodes error -match glob -result {point outside the table: vgs = 1.001*}

test table-outside-gmid {a gm/ID above the peak fails} -body {
    sizer::table::lookup $small gm_id 24.06
} -returnCodes error -match glob -result {point outside the table: gm_id*}

test table-missing {a missing table fails and names it} -body {
    sizer::table::load [file join $cases no_such.tbl]
} -returnCodes error -match glob -result {table not found: *no_such.tbl}

test table-garbled {a garbled line fails with its line number} -body {
    set file [file join [scratch tables] garbled.tbl]
    set fh [open [file join $cases small_sky130.tbl]]
    set text [read $fh]
    close $fh
    set fh [open $file w]
    puts -nonewline $fh [string map {"0.6000 6.07908e-07" "0.6000 6.07908e-0x7"} $text]
    close $fh
    sizer::table::load $file
} -returnCodes error -match glob -result {*garbled.tbl:13: garbled line*}

test table-short-line {a line with a value missing fails} -body {
    set file [file join [scratch tables] short.tbl]
    set fh [open [file join $cases small_sky130.tbl]]
    set text [read $fh]
    close $fh
    set fh [open $file w]
    puts -nonewline $fh [string map {" 1.08138e-15" ""} $text]
    close $fh
    sizer::table::load $file
} -returnCodes error -match glob -result {*garbled line, 5 values for 6 columns*}

test table-nokit {an unknown kit is refused} -body {
    sizer::table::get nokit tt nfet 0.15
} -returnCodes error -match glob -result {unknown kit: nokit*}

test table-no-header {data without a header fails} -body {
    set path [file join [scratch no_header] table.tbl]
    spill $path "0.4000 6.13354e-09 24.0528 21.729 0.0430592 9.17736e-16\n0.5000 6.56499e-08 23.2119 23.0082 0.0433479 9.90036e-16\n"
    sizer::table::load $path
} -returnCodes error -match glob -result {*table.tbl:1: data before the header's columns line}

test table-header-no-length {a header without its length fails} -body {
    set path [file join [scratch no_length] table.tbl]
    sizer::table::write $path {kit sky130 corner tt device sky130_fd_pr__nfet_01v8 vds 0.85
        columns {vgs id_w gm_id gm_gds vdsat cgg_w}} [lrange [dict get $small rows] 0 1]
    sizer::table::load $path
} -returnCodes error -match glob -result {*table.tbl: header has no l}

test table-one-point {a table of one point fails} -body {
    sizer::table::load [scratch_table one_point [lrange [dict get $small rows] 0 0]]
} -returnCodes error -match glob -result {*table.tbl: fewer than two points}

test table-empty {an empty file fails} -body {
    sizer::table::load [spill [file join [scratch empty_table] table.tbl] ""]
} -returnCodes error -match glob -result {*table.tbl: header has no kit}

test table-round-trip-ihp {the SG13G2 small table written back reads the same} -body {
    set copy [file join [scratch tables_ihp] copy.tbl]
    sizer::table::write $copy [dict get $small_ihp header] [dict get $small_ihp rows]
    expr {[dict get [sizer::table::load $copy] rows] eq [dict get $small_ihp rows]}
} -result 1

# LOOK-UP
test table-interpolate-density {a quarter of the way from 0.5 V to 0.6 V by ID/W, SG13G2} -body {
    # id_w 8.13714e-06 + 0.25 * (2.57328e-05 - 8.13714e-06) = 1.25360550e-05
    # gm_gds 16.9049 + 0.25 * 1.7483 = 17.3420, cgg_w 1.50953e-15 + 0.25 * 1.0637e-16 = 1.53612e-15
    set point [sizer::table::lookup $small_ihp id_w 1.2536055e-05]
    list [format %.4f [dict get $point vgs]] [format %.4f [dict get $point gm_gds]] \
        [format %.5e [dict get $point cgg_w]]
} -result {0.5250 17.3420 1.53612e-15}

test table-outside-low {a point just below the table fails} -body {
    sizer::table::lookup $small vgs 0.399
} -returnCodes error -match glob -result {point outside the table: vgs = 0.399, the table spans 0.4000 to 1.0000*}

test table-outside-low-density {an ID/W just below the table fails} -body {
    sizer::table::lookup $small_ihp id_w 1.4e-06
} -returnCodes error -match glob -result {point outside the table: id_w = 1.4e-06*}

test table-outside-low-gmid {a gm/ID below the last row fails} -body {
    sizer::table::lookup $small gm_id 5.09
} -returnCodes error -match glob -result {point outside the table: gm_id = 5.09*}

# By gm/ID only the rows from the peak on count. Peaks in the second and in the
# third row, and a value that also lies on the rising side.
test table-gmid-peak-second {a peak in the second row} -body {
    # 12.5 lies at t = 0.25 from 15 (0.3 V) to 5 (0.4 V), not at 0.125 V before the peak
    set table [sizer::table::load [scratch_table peak_second {
        {0.1 1e-9 10 20 0.05 1e-15} {0.2 1e-8 20 20 0.05 1e-15}
        {0.3 1e-7 15 20 0.05 1e-15} {0.4 1e-6 5 20 0.05 1e-15}}]]
    format %.4f [dict get [sizer::table::lookup $table gm_id 12.5] vgs]
} -result 0.3250

test table-gmid-peak-third {a peak in the third row} -body {
    # 12.5 lies at t = 0.5 from 20 (0.3 V) to 5 (0.4 V), not at 0.15 V before the peak
    set table [sizer::table::load [scratch_table peak_third {
        {0.1 1e-9 10 20 0.05 1e-15} {0.2 1e-8 15 20 0.05 1e-15}
        {0.3 1e-7 20 20 0.05 1e-15} {0.4 1e-6 5 20 0.05 1e-15}}]]
    format %.4f [dict get [sizer::table::lookup $table gm_id 12.5] vgs]
} -result 0.3500

test table-gmid-above-peak {a gm/ID above a peak in the second row fails} -body {
    set table [sizer::table::load [scratch_table peak_above {
        {0.1 1e-9 10 20 0.05 1e-15} {0.2 1e-8 20 20 0.05 1e-15}
        {0.3 1e-7 15 20 0.05 1e-15} {0.4 1e-6 5 20 0.05 1e-15}}]]
    sizer::table::lookup $table gm_id 20.5
} -returnCodes error -match glob -result {point outside the table: gm_id = 20.5*}

# CONVERSION
# wrdata lines of one hand point: the scale before each vector, ID, gm, gds, VDSsat
# and then every gate_caps entry. Width 5 um on both kits.
proc sweep_file {name lines} {
    spill [file join [scratch $name] sweep.txt] [join $lines \n]\n
}

test table-convert-hand {one nfet point and one pfet point, by hand} -body {
    # ID/W 1e-5 / 5 = 2e-6, gm/ID 2e-4 / 1e-5 = 20, gm/gds 2e-4 / 8e-6 = 25
    # Cgg/W (3 + 1.5 + 0.5) fF / 5 = 1e-15; the pfet signs are dropped
    set line "0.5 1e-5 0.5 2e-4 0.5 8e-6 0.5 0.1 0.5 3e-15 0.5 1.5e-15 0.5 0.5e-15"
    set pfet "-0.5 -1e-5 -0.5 -2e-4 -0.5 8e-6 -0.5 -0.1 -0.5 3e-15 -0.5 -1.5e-15 -0.5 0.5e-15"
    list [sizer::table::convert [sweep_file convert_nfet [list $line $line]] sky130 tt nfet 0.15 vgs] \
        [sizer::table::convert [sweep_file convert_pfet [list $pfet]] ihp tt pfet 0.13 vgs]
} -result {{{0.5000 2e-06 20 25 0.1 1e-15} {0.5000 2e-06 20 25 0.1 1e-15}} {{0.5000 2e-06 20 25 0.1 1e-15}}}

test table-convert-floor {a point under the current floor is left out} -body {
    # 4e-12 A over 5 um is 8e-13 A/um, under the floor of 1e-12 A/um
    set low "0.1 4e-12 0.1 1e-10 0.1 1e-12 0.1 0.04 0.1 1e-15 0.1 1e-16 0.1 1e-16"
    set high "0.2 6e-12 0.2 1.5e-10 0.2 1e-12 0.2 0.04 0.2 1e-15 0.2 1e-16 0.2 1e-16"
    lmap row [sizer::table::convert [sweep_file convert_floor [list $low $high]] sky130 tt nfet 0.15 vgs] {
        lindex $row 0
    }
} -result 0.2000

test table-convert-old-format {a line without the overlap capacitances fails} -body {
    sizer::table::convert [sweep_file convert_short {"0.5 1e-5 0.5 2e-4 0.5 8e-6 0.5 0.1 0.5 3e-15"}] sky130 tt nfet 0.15 vgs
} -returnCodes error -match glob -result {*sweep.txt:1: expected 14 numbers, got: 0.5 1e-5*}

test table-convert-garbled {a garbled number fails} -body {
    sizer::table::convert [sweep_file convert_garbled {"0.5 1e-5 0.5 2e-4 0.5 8e-6 0.5 0.1 0.5 3e-15 0.5 1.5e-1x 0.5 0.5e-15"}] sky130 tt nfet 0.15 vgs
} -returnCodes error -match glob -result {*sweep.txt:1: not a number: 1.5e-1x}

test table-convert-zero-current {a point of zero current fails} -body {
    sizer::table::convert [sweep_file convert_zero {"0.5 0 0.5 2e-4 0.5 8e-6 0.5 0.1 0.5 3e-15 0.5 1.5e-15 0.5 0.5e-15"}] sky130 tt nfet 0.15 vgs
} -returnCodes error -match glob -result {*sweep.txt:1: zero current or conductance}

test table-convert-empty {an empty sweep output fails} -body {
    sizer::table::convert [sweep_file convert_empty {}] ihp tt nfet 0.13 vgs
} -returnCodes error -match glob -result {*sweep.txt: no sweep points}

test table-convert-missing {a missing sweep output fails} -body {
    sizer::table::convert [file join [scratch convert_missing] sweep.txt] sky130 tt nfet 0.15 vgs
} -returnCodes error -match glob -result {sweep output not found: *sweep.txt}

test table-deck-gate-caps {the sweep saves every gate_caps entry of the kit} -body {
    list [regexp -line {^save .*\[id\] .*\[vdsat\] .*\[cgg\] .*\[cgso\] .*\[cgdo\]$} [sizer::table::deck sky130 tt nfet 0.15]] \
        [regexp -line {^save .*\[ids\] .*\[vdss\] .*\[cgg\] .*\[cgsol\] .*\[cgdol\]$} [sizer::table::deck ihp tt pfet 0.13]]
} -result {1 1}

# SECOND SIMULATION
# One built point per kit against a direct run of the same device. At the sky130
# point the model's gm is 1.7 % above the stepped one, inside the 3 % bound.
foreach {kit vgs} {sky130 0.8 ihp 0.6} {
    test table-direct-$kit "a $kit table point against a direct run" -body {
        set l [sizer::kit::get $kit lmin]
        set point [sizer::table::lookup [sizer::table::get $kit tt nfet $l] vgs $vgs]
        set vds [expr {[lindex [sizer::kit::get $kit vin] 0] / 2.0}]
        set run [direct $kit tt nfet $l $vgs $vds direct_$kit]
        set match {}
        foreach {column tolerance} {id_w 0.01 gm_id 0.03 gm_gds 0.03 vdsat 0.01 cgg_w 0.02} {
            lappend match [near [dict get $point $column] [dict get $run $column] $tolerance]
        }
        set match
    } -result {1 1 1 1 1}
}

# MP SWEEP AGAINST HALF THE INPUT
# At ss_cold, the gate voltage that gives 10 mA over the drawn MP width at VSD = 0.2 V
# gives far more current at half the input, so a half-input table can't size MP.
set mp_width [dict create sky130 2205.0 ihp 1500.0]
foreach kit {sky130 ihp} {
    test table-vds-mp-$kit "the $kit pfet at VSD = 0.2 V differs from half the input" -body {
        set l [sizer::kit::get $kit lmin]
        set table [sizer::table::get $kit ss_cold pfet $l vds]
        set density [expr {10e-3 / [dict get $mp_width $kit]}]
        set vgs [dict get [sizer::table::lookup [sizer::table::at_vds $table 0.2] id_w $density] vgs]
        set half [expr {[lindex [sizer::kit::get $kit vin] 0] / 2.0}]
        set wide [dict get [sizer::table::lookup [sizer::table::at_vds $table $half] vgs $vgs] id_w]
        set near_edge [direct $kit ss_cold pfet $l $vgs 0.2 vds_edge_$kit]
        set far [direct $kit ss_cold pfet $l $vgs $half vds_half_$kit]
        set ratio [expr {[dict get $far id_w] / [dict get $near_edge id_w]}]
        list [near $density [dict get $near_edge id_w] 0.02] [near $wide [dict get $far id_w] 0.02] \
            [near [expr {$wide / $density}] $ratio 0.02] [expr {$ratio > 1.25}]
    } -result {1 1 1 1}
}

test table-vds-off-step {a drain voltage off the sweep's steps fails} -body {
    sizer::table::at_vds [sizer::table::get sky130 ss_cold pfet 0.15 vds] 0.205
} -returnCodes error -match glob -result {point outside the table: vds = 0.205*}

# TABLES SWEPT IN VDS
# A hand table of two VDS steps, two gate steps each.
proc drain_table {name} {
    set path [file join [scratch $name] table.tbl]
    sizer::table::write $path {kit sky130 corner tt device sky130_fd_pr__nfet_01v8 l 1 vds swept
        columns {vgs vds id_w gm_id gm_gds vdsat cgg_w}} {
        {0.5000 0.1000 1e-7 20 10 0.05 1e-15} {0.6000 0.1000 1e-6 15 20 0.06 1e-15}
        {0.5000 0.2000 5e-7 20 30 0.05 1e-15} {0.6000 0.2000 1.5e-6 15 60 0.06 1e-15}}
    sizer::table::load $path
}

# Six lengths on SKY130 and eight on SG13G2, whose M11 is a stack of six: 140 VGS
# sweeps, and 36 VDS sweeps (the least length on every corner, every length at tt).
test table-runs {VGS sweeps on every corner; VDS sweeps of the pfet at the least length on every corner and of both kinds at every length at tt, each once} -body {
    set runs [sizer::table::runs {sky130 ihp}]
    list [llength $runs] [llength [lsort -unique $runs]] \
        [llength [lsearch -all -index 4 $runs vgs]] [llength [lsearch -all -index 4 $runs vds]] \
        [lsearch -all -inline $runs {sky130 ss_cold * * vds}] [llength [lsearch -all -inline $runs {ihp tt * * vds}]]
} -result {176 176 140 36 {{sky130 ss_cold pfet 0.15 vds}} 16}

test table-runs-nokit {an unknown kit is refused} -body {
    sizer::table::runs {sky130 nokit}
} -returnCodes error -match glob -result {unknown kit: nokit*}

test table-drain-steps {the VDS steps of a table, lowest first, once each} -body {
    sizer::table::drain_steps [drain_table drain_steps]
} -result {0.1000 0.2000}

test table-drain-steps-vgs {a table swept in VGS has no VDS steps} -body {
    sizer::table::drain_steps $small
} -returnCodes error -match glob -result {*small_sky130.tbl: not a VDS table}

test table-vds-interpolate {halfway between two VDS steps, by hand} -body {
    # at 0.1 V, ID/W 1e-6 is the second row: VGS 0.6, gm/gds 20, gm/ID 15
    # at 0.2 V it lies halfway: VGS 0.55, gm/gds 45, gm/ID 17.5
    set point [sizer::table::lookup_vds [drain_table drain_half] 0.15 id_w 1e-6]
    lmap column {vgs vds gm_gds gm_id} {format %.4f [dict get $point $column]}
} -result {0.5750 0.1500 32.5000 16.2500}

test table-vds-on-step {on a VDS step the point is that step's} -body {
    set point [sizer::table::lookup_vds [drain_table drain_step] 0.2 id_w 1e-6]
    lmap column {vgs vds gm_gds} {format %.4f [dict get $point $column]}
} -result {0.5500 0.2000 45.0000}

test table-vds-outside-low {a VDS just below the table fails} -body {
    sizer::table::lookup_vds [drain_table drain_low] 0.0999 id_w 1e-6
} -returnCodes error -match glob -result {point outside the table: vds = 0.0999, the table spans 0.1000 to 0.2000 in *}

test table-vds-outside-high {a VDS just above the table fails} -body {
    sizer::table::lookup_vds [drain_table drain_high] 0.2001 id_w 1e-6
} -returnCodes error -match glob -result {point outside the table: vds = 0.2001, the table spans 0.1000 to 0.2000 in *}

test table-vds-outside-density {an ID/W past one step's rows fails, though the other step holds it} -body {
    # 1.2e-6 lies inside the 0.2 V rows but above the 0.1 V rows
    sizer::table::lookup_vds [drain_table drain_density] 0.15 id_w 1.2e-6
} -returnCodes error -match glob -result {point outside the table: id_w = 1.2e-6*}

test table-vds-garbled {a VDS that is not a number fails} -body {
    sizer::table::lookup_vds [drain_table drain_garbled] 0.1x id_w 1e-6
} -returnCodes error -result {vds is not a number: 0.1x}

test table-vds-missing {a VDS table that was not built fails and names it} -body {
    sizer::table::get sky130 ss_cold nfet 4 vds
} -returnCodes error -match glob -result {table not found: *ss_cold*nfet_L4_vds.tbl}

# Between two VDS steps of a built table against a direct run of the same device:
# the nfet of the M10 stack of SKY130 and the pfet of its M4 stack near their knee,
# and the nfet of the M1 stack of SG13G2.
foreach {kit kind l vgs vds} {sky130 nfet 4 0.72 0.255 sky130 pfet 4 1.18 0.255 ihp nfet 2 0.30 0.315} {
    test table-vds-direct-$kit-$kind "a $kit $kind L=$l point between VDS steps against a direct run" -body {
        set table [sizer::table::get $kit tt $kind $l vds]
        set point [sizer::table::lookup_vds $table $vds vgs $vgs]
        set run [direct $kit tt $kind $l $vgs $vds direct_vds_${kit}_$kind]
        set match {}
        foreach {column tolerance} {id_w 0.01 gm_id 0.03 gm_gds 0.05 cgg_w 0.02} {
            lappend match [near [dict get $point $column] [dict get $run $column] $tolerance]
        }
        set match
    } -result {1 1 1 1}
}

# SENSE AND BOUNDS
# gm/ID against the slope of ln(ID/W) over the two neighbouring rows. The gm that
# the sky130 model reports runs above the slope of its terminal current, by 2 % at
# VGS = 0.8 V and up to 9 % near 2 V, so the bound is 10 %.
test table-sign-sense {every table rises in ID/W with VGS, and gm/ID follows its slope} -body {
    set wrong {}
    foreach kit {sky130 ihp} {
        foreach kind {nfet pfet} {
            foreach l [sizer::kit::get $kit lengths] {
                set rows [dict get [sizer::table::get $kit tt $kind $l] rows]
                for {set i 1} {$i < [llength $rows] - 1} {incr i} {
                    lassign [lindex $rows [expr {$i - 1}]] vgs0 id0
                    lassign [lindex $rows $i] vgs id gm_id
                    lassign [lindex $rows [expr {$i + 1}]] vgs1 id1
                    if {$vgs < 0.2} continue
                    set slope [expr {$id1 > $id0 && $id0 > 0 ? log($id1 / $id0) / ($vgs1 - $vgs0) : 0}]
                    if {$id <= $id0 || !($slope > 0) || ![near $gm_id $slope 0.1]} {
                        lappend wrong "$kit $kind L=$l at $vgs: gm/ID $gm_id, slope $slope"
                        break
                    }
                }
            }
        }
    }
    set wrong
} -result {}

# The sizer picks gm/ID from 8 up, and there the table's gm/ID should be the slope
# of the terminal current within 2 %.
test table-gmid-terminal {gm/ID from 8 up is the slope of ln(ID/W) within 2 %} -body {
    set wrong {}
    foreach kit {sky130 ihp} {
        foreach kind {nfet pfet} {
            foreach l [sizer::kit::get $kit lengths] {
                set rows [dict get [sizer::table::get $kit tt $kind $l] rows]
                set worst 0.0
                set at ""
                for {set i 1} {$i < [llength $rows] - 1} {incr i} {
                    lassign [lindex $rows [expr {$i - 1}]] vgs0 id0
                    lassign [lindex $rows $i] vgs id gm_id
                    lassign [lindex $rows [expr {$i + 1}]] vgs1 id1
                    if {$vgs < 0.2 || $gm_id < 8} continue
                    set gap [expr {$gm_id / (log($id1 / $id0) / ($vgs1 - $vgs0)) - 1}]
                    if {abs($gap) > abs($worst)} {
                        set worst $gap
                        set at $vgs
                    }
                }
                if {abs($worst) > 0.02} {
                    lappend wrong [format "%s %s L=%s: %+.1f %% at %s V" $kit $kind $l [expr {100 * $worst}] $at]
                }
            }
        }
    }
    set wrong
} -result {}

test table-gmid-bound {gm/ID never exceeds q/kT at any corner's temperature} -body {
    set over {}
    foreach kit {sky130 ihp} {
        foreach facts [sizer::limits::kit_corners $kit] {
            set corner [dict get $facts name]
            set bound [expr {11604.5 / ([dict get $facts temp] + 273.15)}]
            foreach kind {nfet pfet} {
                foreach l [sizer::kit::get $kit lengths] {
                    foreach row [dict get [sizer::table::get $kit $corner $kind $l] rows] {
                        if {[lindex $row 2] > $bound} {
                            lappend over "$kit $corner $kind L=$l at VGS [lindex $row 0]: [lindex $row 2] > [format %.2f $bound]"
                            break
                        }
                    }
                }
            }
        }
    }
    set over
} -result {}

cleanupTests
