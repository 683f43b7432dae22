namespace eval sizer::table {
    # Below this current density (A/um) leakage outweighs the channel, and gm/ID
    # from the model climbs past q/kT, so such points are left out of the tables.
    variable floor 1e-12
    variable columns {vgs id_w gm_id gm_gds vdsat cgg_w}
    variable vds_columns {vgs vds id_w gm_id gm_gds vdsat cgg_w}
}

# NAMES AND PLACES
proc sizer::table::kind {kit device} {
    foreach kind {nfet pfet} {
        if {[sizer::kit::get $kit $kind] eq $device} { return $kind }
    }
    error "kit $kit has no device $device"
}

proc sizer::table::path {kit corner kind l {sweep vgs}} {
    sizer::limits::kit_corner $kit $corner
    set name [format "%s_L%g" $kind $l]
    if {$sweep eq "vds"} { append name _vds }
    return [file join $sizer::root build tables $kit $corner $name.tbl]
}

# SWEEP DECKS
# Sources sit at ground with VSB = 0. A pfet is driven with negative gate and drain
# voltages, and its table holds magnitudes, so both kinds read in the same sense.
proc sizer::table::deck {kit corner kind l {sweep vgs}} {
    set facts [sizer::limits::kit_corner $kit $corner]
    set device [sizer::kit::get $kit $kind]
    set width [sizer::kit::get $kit width]
    lassign [sizer::kit::get $kit probe] letter params
    set params [concat [lrange $params 0 3] [sizer::kit::get $kit gate_caps]]
    set sign [expr {$kind eq "pfet" ? -1 : 1}]
    set vdd [dict get $facts vdd]
    set low [lindex [sizer::kit::get $kit vin] 0]
    set top [lindex [sizer::kit::get $kit vin] 1]

    set probes {}
    foreach param $params {
        lappend probes "@$letter.xm.$letter$device\[$param\]"
    }
    set circuit [list \
        "vd d 0 [expr {$sign * $low / 2.0}]" \
        "vg g 0 0" \
        "xm d g 0 0 [sizer::kit::instance $kit $kind $width $l]"]
    set control [list "save [join $probes]"]
    if {$sweep eq "vgs"} {
        lappend control "dc vg 0 [expr {$sign * $top}] [expr {$sign * 0.01}]"
    } else {
        lappend control "dc vd [expr {$sign * 0.1}] [expr {$sign * $vdd}] [expr {$sign * 0.01}]\
            vg [expr {$sign * 0.2}] [expr {$sign * $vdd}] [expr {$sign * 0.02}]"
    }
    lappend control "wrdata sweep.txt [join $probes]"
    sizer::spice::deck "$sweep sweep, $kit $corner $device L=$l" $kit $facts 0 $circuit $control
}

# Rows from the wrdata file of a sweep. wrdata writes the scale before each vector;
# a two-source sweep repeats the inner scale for each outer step. The model's cgg
# leaves out the overlap capacitances, so the gate capacitance is the sum of the
# magnitudes of every gate_caps entry of the kit.
proc sizer::table::convert {file kit corner kind l sweep} {
    variable floor
    if {![file readable $file]} {
        error "sweep output not found: $file"
    }
    set facts [sizer::limits::kit_corner $kit $corner]
    set width [sizer::kit::get $kit width]
    set caps [llength [sizer::kit::get $kit gate_caps]]
    set count [expr {2 * (4 + $caps)}]
    set vdd [dict get $facts vdd]
    set fh [open $file]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    if {![llength $lines]} {
        error "$file: no sweep points"
    }
    if {$sweep eq "vds"} {
        set gates [expr {int(round(($vdd - 0.2) / 0.02)) + 1}]
        set drains [expr {[llength $lines] / $gates}]
        if {$drains * $gates != [llength $lines]} {
            error "$file: [llength $lines] points do not fill $gates gate steps"
        }
    }
    set rows {}
    set index 0
    foreach line $lines {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $count} {
            error "$file:[expr {$index + 1}]: expected $count numbers, got: $line"
        }
        foreach value $values {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "$file:[expr {$index + 1}]: not a number: $value"
            }
        }
        lassign $values scale id - gm - gds - vdsat
        set cgg 0.0
        foreach {- cap} [lrange $values 8 end] {
            set cgg [expr {$cgg + abs($cap)}]
        }
        set id [expr {abs($id)}]
        set gm [expr {abs($gm)}]
        set gds [expr {abs($gds)}]
        if {$id <= 0 || $gds <= 0} {
            error "$file:[expr {$index + 1}]: zero current or conductance"
        }
        set row {}
        if {$sweep eq "vds"} {
            set gate [expr {0.2 + 0.02 * ($index / $drains)}]
            lappend row [format %.4f $gate] [format %.4f [expr {abs($scale)}]]
        } else {
            lappend row [format %.4f [expr {abs($scale)}]]
        }
        lappend row [format %.6g [expr {$id / $width}]] [format %.6g [expr {$gm / $id}]] \
            [format %.6g [expr {$gm / $gds}]] [format %.6g [expr {abs($vdsat)}]] \
            [format %.6g [expr {$cgg / $width}]]
        if {$id / $width >= $floor} {
            lappend rows $row
        }
        incr index
    }
    return $rows
}

# FILES
proc sizer::table::write {path header rows} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    foreach {key value} $header {
        puts $fh "# $key $value"
    }
    foreach row $rows {
        puts $fh [join $row " "]
    }
    close $fh
}

# Reads a table: a dict with header (a dict), columns and rows.
proc sizer::table::load {path} {
    if {![file readable $path]} {
        error "table not found: $path"
    }
    set fh [open $path]
    set lines [split [read $fh] \n]
    close $fh
    set header [dict create]
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} continue
        if {[regexp {^# (\S+) (.*)$} $line -> key value]} {
            dict set header $key $value
            continue
        }
        if {![dict exists $header columns]} {
            error "$path:$number: data before the header's columns line"
        }
        set values [regexp -all -inline {\S+} $line]
        set columns [dict get $header columns]
        if {[llength $values] != [llength $columns]} {
            error "$path:$number: garbled line, [llength $values] values for [llength $columns] columns"
        }
        foreach value $values {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "$path:$number: garbled line, not a number: $value"
            }
        }
        lappend rows $values
    }
    foreach key {kit corner device l vds columns} {
        if {![dict exists $header $key]} {
            error "$path: header has no $key"
        }
    }
    if {[llength $rows] < 2} {
        error "$path: fewer than two points"
    }
    return [dict create path $path header $header columns [dict get $header columns] rows $rows]
}

proc sizer::table::get {kit corner kind l {sweep vgs}} {
    load [path $kit $corner $kind $l $sweep]
}

# LOOK-UP
# Interpolates every column at the point where column $by equals $value. By gm/ID
# only the part above the peak of gm/ID counts, where it falls with VGS.
proc sizer::table::lookup {table by value} {
    set columns [dict get $table columns]
    set index [lsearch -exact $columns $by]
    if {$index < 0} {
        error "[dict get $table path]: no column $by"
    }
    set rows [dict get $table rows]
    if {$by eq "gm_id"} {
        set peak 0
        for {set i 1} {$i < [llength $rows]} {incr i} {
            if {[lindex $rows $i $index] > [lindex $rows $peak $index]} { set peak $i }
        }
        set rows [lrange $rows $peak end]
    }
    set first [lindex $rows 0 $index]
    set last [lindex $rows end $index]
    for {set i 1} {$i < [llength $rows]} {incr i} {
        set a [lindex $rows [expr {$i - 1}]]
        set b [lindex $rows $i]
        set va [lindex $a $index]
        set vb [lindex $b $index]
        if {($va <= $value && $value <= $vb) || ($vb <= $value && $value <= $va)} {
            set t [expr {$va == $vb ? 0.0 : ($value - $va) / double($vb - $va)}]
            set point [dict create]
            foreach column $columns x $a y $b {
                dict set point $column [expr {$x + $t * ($y - $x)}]
            }
            return $point
        }
    }
    error "point outside the table: $by = $value, the table spans $first to $last in [dict get $table path]"
}

# The rows of a VDS table at one drain voltage, as a table of their own.
proc sizer::table::at_vds {table vds} {
    set columns [dict get $table columns]
    set index [lsearch -exact $columns vds]
    if {$index < 0} {
        error "[dict get $table path]: not a VDS table"
    }
    set rows {}
    foreach row [dict get $table rows] {
        if {abs([lindex $row $index] - $vds) < 1e-6} { lappend rows $row }
    }
    if {[llength $rows] < 2} {
        error "point outside the table: vds = $vds is not a step of [dict get $table path]"
    }
    return [dict replace $table rows $rows]
}

# The VDS steps of a VDS table, lowest first.
proc sizer::table::drain_steps {table} {
    set columns [dict get $table columns]
    set index [lsearch -exact $columns vds]
    if {$index < 0} {
        error "[dict get $table path]: not a VDS table"
    }
    set steps [dict create]
    foreach row [dict get $table rows] {
        dict set steps [lindex $row $index] 1
    }
    lsort -real [dict keys $steps]
}

# Interpolates every column at the point where column $by equals $value and VDS
# equals $vds: a look-up at each of the two VDS steps around $vds, then linear in
# VDS between them.
proc sizer::table::lookup_vds {table vds by value} {
    if {![string is double -strict $vds]} {
        error "vds is not a number: $vds"
    }
    set steps [drain_steps $table]
    set first [lindex $steps 0]
    set last [lindex $steps end]
    if {$vds < $first - 1e-9 || $vds > $last + 1e-9} {
        error "point outside the table: vds = $vds, the table spans $first to $last in [dict get $table path]"
    }
    set below $first
    set above $first
    foreach step $steps {
        if {$step <= $vds + 1e-9} { set below $step }
        if {$step >= $vds - 1e-9} { set above $step; break }
    }
    set low [lookup [at_vds $table $below] $by $value]
    if {$above == $below} {
        return $low
    }
    set high [lookup [at_vds $table $above] $by $value]
    set t [expr {($vds - $below) / double($above - $below)}]
    set point [dict create]
    dict for {column x} $low {
        dict set point $column [expr {$x + $t * ([dict get $high $column] - $x)}]
    }
    return $point
}

# BUILD
# The sweeps of the kits given, each as kit, corner, kind, length and sweep. VGS
# sweeps cover every corner, kind and length. VDS sweeps cover the pfet at the
# least length on every corner, for MP, and both kinds at every length at tt, for
# the stage-1 devices at their own drain voltages.
proc sizer::table::runs {kits} {
    set runs {}
    foreach kit $kits {
        set lmin [sizer::kit::get $kit lmin]
        foreach corner [sizer::limits::corner_names $kit] {
            foreach kind {nfet pfet} {
                foreach l [sizer::kit::get $kit lengths] {
                    lappend runs [list $kit $corner $kind $l vgs]
                }
            }
            lappend runs [list $kit $corner pfet $lmin vds]
        }
        foreach kind {nfet pfet} {
            foreach l [sizer::kit::get $kit lengths] {
                if {$kind eq "pfet" && $l == $lmin} continue
                lappend runs [list $kit tt $kind $l vds]
            }
        }
    }
    return $runs
}

# Every sweep of the kits given, one ngspice run a sweep in its own folder.
proc sizer::table::build {kits jobs} {
    set work [file join $sizer::root build sweeps]
    set runs [runs $kits]
    set dirs {}
    foreach run $runs {
        lassign $run kit corner kind l sweep
        set dir [file join $work $kit $corner ${kind}_L${l}_$sweep]
        file delete -force $dir
        sizer::spice::prepare $dir $kit [deck $kit $corner $kind $l $sweep]
        lappend dirs $dir
    }
    sizer::spice::run $dirs $jobs

    foreach run $runs dir $dirs {
        lassign $run kit corner kind l sweep
        set facts [sizer::limits::kit_corner $kit $corner]
        set rows [convert [file join $dir sweep.txt] $kit $corner $kind $l $sweep]
        variable columns
        variable vds_columns
        variable floor
        set header [list generated "by tclsh bin/make_tables; rebuilt by make tables, not edited" \
            kit $kit corner $corner process [dict get $facts process] temp [dict get $facts temp] \
            device [sizer::kit::get $kit $kind] l $l width [sizer::kit::get $kit width] floor $floor \
            gate_caps [sizer::kit::get $kit gate_caps] \
            vds [expr {$sweep eq "vds" ? "swept" : [lindex [sizer::kit::get $kit vin] 0] / 2.0}] \
            columns [expr {$sweep eq "vds" ? $vds_columns : $columns}]]
        write [path $kit $corner $kind $l $sweep] $header $rows
    }
    return [llength $runs]
}
