namespace eval sizer::mismatch {
    variable current 2e-6
    variable sides {1 2 4 6 8}                  ;# W = L of the table's pairs, um
    variable chunk 25
    variable seed 2000                          ;# seed of the first chunk
    variable columns {device w_um l_um area_um2 sigma_dvgs_mv sigma_sqrt_area_mv_um}
}

# PAIRS
proc sizer::mismatch::pairs {} {
    variable sides
    set pairs {}
    foreach device {nfet pfet} {
        set index 0
        foreach side $sides {
            lappend pairs [dict create name ${device}_$index device $device w $side l $side]
            incr index
        }
    }
    return $pairs
}

# DECK
# Two diode-connected devices a pair, each fed the test current, with source and
# bulk at ground. Every reset redraws the mismatch of every device, and each sample
# prints the difference of the two gate-source voltages of every pair.
proc sizer::mismatch::deck {kit pairs count seed} {
    variable current
    set circuit {}
    foreach pair $pairs {
        dict with pair {
            foreach side {a b} {
                set gate g${side}_$name
                # The pfet gate sits below ground, so its source draws the current out of the gate.
                if {$device eq "nfet"} {
                    lappend circuit "i${side}_$name 0 $gate $current"
                } else {
                    lappend circuit "i${side}_$name $gate 0 $current"
                }
                lappend circuit "x${side}_$name $gate $gate 0 0 [sizer::kit::instance $kit $device $w $l]"
            }
        }
    }
    set control [list \
        "setseed $seed" \
        "let sample = 0" \
        "while sample < $count" \
        "  reset" \
        "  op"]
    foreach pair $pairs {
        set name [dict get $pair name]
        if {[dict get $pair device] eq "nfet"} {
            lappend control "  let dvgs = v(ga_$name) - v(gb_$name)"
        } else {
            lappend control "  let dvgs = v(gb_$name) - v(ga_$name)"
        }
        lappend control "  echo \"fig: dvgs_$name = \$&dvgs\""
    }
    lappend control \
        "  destroy all" \
        "  let sample = sample + 1" \
        "end"
    sizer::spice::deck "diode pairs over mismatch at [expr {$current * 1e6}] uA, tt" $kit \
        [sizer::limits::kit_corner $kit tt] 1 $circuit $control
}

# SAMPLES
# Returns a dict of pair name to its list of delta VGS (V). Every pair must have
# exactly $count samples.
proc sizer::mismatch::samples {text names count where} {
    if {![string is integer -strict $count] || $count < 1} {
        error "$where: a run of $count samples"
    }
    set found [dict create]
    foreach name $names { dict set found $name {} }
    foreach record [sizer::spice::parse $text $where] {
        lassign $record figure values line
        if {![regexp {^dvgs_(.+)$} $figure -> name]} {
            error "$where: garbled figure line: $line"
        }
        if {![dict exists $found $name]} {
            error "$where: figure of an unknown pair: $line"
        }
        dict lappend found $name [lindex $values 0]
    }
    foreach name $names {
        set got [llength [dict get $found $name]]
        if {$got != $count} {
            error "$where: pair $name has $got samples, not $count"
        }
    }
    return $found
}

# Sample standard deviation (n-1). Values that do not vary mean the models drew no
# mismatch, which is an error rather than a sigma of zero.
proc sizer::mismatch::deviation {values {where "samples"}} {
    set count [llength $values]
    if {$count < 2} {
        error "$where: too few samples for a sigma: $count"
    }
    if {[llength [lsort -unique -real $values]] < max(2, $count / 2)} {
        error "$where: samples do not vary ([llength [lsort -unique -real $values]] distinct of $count)"
    }
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values { set squares [expr {$squares + ($value - $mean) ** 2}] }
    return [expr {sqrt($squares / ($count - 1))}]
}

# RUNS
# Samples come in chunks with one fixed seed each, so the draw does not depend on
# $jobs. Each chunk runs in its own folder under $out.
proc sizer::mismatch::measure {kit pairs samples first out jobs} {
    variable chunk
    if {![string is integer -strict $samples] || $samples < 1} {
        error "mismatch run of $samples samples"
    }
    file delete -force $out
    set dirs {}
    set counts [dict create]
    for {set start 0} {$start < $samples} {incr start $chunk} {
        set index [expr {$start / $chunk}]
        set count [expr {min($chunk, $samples - $start)}]
        set dir [file join $out chunk_$index]
        sizer::spice::prepare $dir $kit [deck $kit $pairs $count [expr {$first + $index}]]
        lappend dirs $dir
        dict set counts $dir $count
    }
    set outputs [sizer::spice::run $dirs $jobs]

    set names [lmap pair $pairs {dict get $pair name}]
    set values [dict create]
    foreach name $names { dict set values $name {} }
    foreach dir $dirs {
        set found [samples [dict get $outputs $dir] $names [dict get $counts $dir] "mismatch run [file tail $dir]"]
        dict for {name list} $found { dict lappend values $name {*}$list }
    }
    return $values
}

# TABLE
# Rows are dicts with device, w_um, l_um and sigma_dvgs_mv. The product is taken
# from the printed sigma, so a table read back writes the same text.
proc sizer::mismatch::table {kit rows samples first} {
    variable chunk
    variable current
    variable columns
    set corner [sizer::limits::kit_corner $kit tt]
    set last [expr {$first + ($samples + $chunk - 1) / $chunk - 1}]
    lappend text \
        "# Generated by tclsh bin/mismatch_table --kit $kit --samples $samples, not to be edited." \
        "# kit $kit ([sizer::kit::get $kit nfet], [sizer::kit::get $kit pfet])" \
        "# corner [dict get $corner process] with mismatch (section [sizer::kit::section $kit [dict get $corner process] 1])" \
        "# temperature [dict get $corner temp] C" \
        "# current [format %g [expr {$current * 1e6}]] uA per device, diode connected, source and bulk at ground" \
        "# samples $samples per pair" \
        "# seeds $first to $last, one per chunk of $chunk samples" \
        "# sigma of VGS(a) - VGS(b) with n-1, magnitudes for the pfet" \
        [format "%-6s %6s %6s %9s %14s %22s" {*}$columns]
    foreach row $rows {
        dict with row {
            set area [expr {$w_um * $l_um}]
            set sigma [format %.3f $sigma_dvgs_mv]
            lappend text [format "%-6s %6g %6g %9g %14s %22.2f" $device $w_um $l_um $area \
                $sigma [expr {$sigma * sqrt($area)}]]
        }
    }
    return [join $text \n]\n
}

# READER
# Rows of a kit's table as dicts keyed by the column names.
proc sizer::mismatch::load {kit {path ""}} {
    variable columns
    sizer::kit::get $kit
    if {$path eq ""} {
        set path [file join $sizer::root tables $kit mismatch.txt]
    }
    if {![file readable $path]} {
        error "mismatch table not found: $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh

    set rows {}
    set named 0
    set labelled 0
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        set where "$path:$number"
        if {[string match "#*" $line]} {
            if {[regexp {^# kit (\S+)} $line -> owner]} {
                if {$owner ne $kit} {
                    error "$where: table of kit $owner, not $kit"
                }
                set named 1
            }
            continue
        }
        if {!$labelled} {
            if {$line ne [format "%-6s %6s %6s %9s %14s %22s" {*}$columns]} {
                error "$where: garbled column line: $line"
            }
            set labelled 1
            continue
        }
        if {[catch {llength $line} fields] || $fields != [llength $columns]} {
            error "$where: garbled line: $line"
        }
        set row [dict create]
        foreach column $columns value $line { dict set row $column $value }
        dict with row {
            if {$device ni {nfet pfet}} {
                error "$where: garbled line: $line"
            }
            foreach value [lrange $line 1 end] {
                if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value <= 0} {
                    error "$where: garbled line: $line"
                }
            }
            if {abs($area_um2 - $w_um * $l_um) > 1e-3 * $area_um2
                    || abs($sigma_sqrt_area_mv_um - $sigma_dvgs_mv * sqrt($area_um2)) > 0.01 + 1e-3 * $sigma_sqrt_area_mv_um} {
                error "$where: garbled line: $line"
            }
        }
        foreach other $rows {
            if {[dict get $other device] eq $device && [dict get $other area_um2] == $area_um2} {
                error "$where: second $device row at $area_um2 um2"
            }
        }
        lappend rows $row
    }
    if {!$named} {
        error "$path: no kit line in the header"
    }
    if {![llength $rows]} {
        error "$path: no rows"
    }
    return $rows
}

# INTERPOLATION
# Sigma of delta VGS (mV) at a gate area (um2), linear in 1/sqrt(area) between the
# two rows of the device around it.
proc sizer::mismatch::sigma {kit device area {path ""}} {
    set rows [load $kit $path]
    if {$device ni {nfet pfet}} {
        error "unknown device: $device (nfet or pfet)"
    }
    if {![string is double -strict $area] || !($area > 0)} {
        error "gate area is not a positive number: $area"
    }
    set points {}
    foreach row $rows {
        if {[dict get $row device] eq $device} {
            lappend points [list [dict get $row area_um2] [dict get $row sigma_dvgs_mv]]
        }
    }
    set points [lsort -real -index 0 $points]
    if {[llength $points] < 2} {
        error "the $kit table has fewer than two $device rows"
    }
    set low [lindex $points 0 0]
    set high [lindex $points end 0]
    if {$area < $low || $area > $high} {
        error "gate area $area um2 is outside the $kit $device table ($low to $high um2)"
    }
    foreach lower [lrange $points 0 end-1] upper [lrange $points 1 end] {
        lassign $lower area0 sigma0
        lassign $upper area1 sigma1
        if {$area <= $area1} {
            set x0 [expr {1.0 / sqrt($area0)}]
            set x1 [expr {1.0 / sqrt($area1)}]
            set t [expr {(1.0 / sqrt($area) - $x0) / ($x1 - $x0)}]
            return [expr {$sigma0 + $t * ($sigma1 - $sigma0)}]
        }
    }
}
