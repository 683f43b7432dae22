namespace eval sizer::pass {}

# The lines that hold vout at the output voltage, vin at the corner's supply and the
# MP gate on a source, around the pass cell of the netlist. The cell's pbias port
# is tied to vin, which turns the helper off, unless $pbias gives the reference of
# the bias block: {current series w l}, a diode-connected stack of $series pfet
# units of $w by $l from vin, as MBP2 is drawn, carrying $current.
proc sizer::pass::pair_circuit {kit corner netlist vout {pbias ""}} {
    set vin [dict get $corner vdd]
    set lines [list ".include [file normalize $netlist]" \
        "vin vin 0 $vin" \
        "vout vout 0 $vout" \
        "vgate gate 0 dc [expr {$vin / 2.0}] ac 1" \
        "xdut vin gate vout [expr {$pbias eq "" ? "vin" : "pbias"}] [cellname $netlist]"]
    if {$pbias ne ""} {
        lassign $pbias current series w l
        if {![string is double -strict $current] || $current <= 0 || ![string is integer -strict $series] || $series < 1} {
            error "pbias reference is not a current and a count of units: $pbias"
        }
        set upper vin
        for {set index 1} {$index <= $series} {incr index} {
            set lower [expr {$index == $series ? "pbias" : "pb$index"}]
            lappend lines "xpb$index $lower pbias $upper vin [sizer::kit::instance $kit pfet $w $l]"
            set upper $lower
        }
        lappend lines "ipbias pbias 0 $current"
    }
    return $lines
}

# A load current in mA as the reports print it.
proc sizer::pass::milliamps {load} {
    format %g [expr {$load * 1e3}]
}

# MIRROR DECK
# The MP gate is swept by a source. At each load the sweep gives the gate voltage
# at which MP carries the load current into vout, and the current that the M14
# diode takes from that source at the same point, which is I13. At that point an
# .ac run of the source's admittance gives the gate pole with vout held: the
# frequency where the admittance has risen by 3 dB from its low-frequency value.
proc sizer::pass::mirror_deck {kit corner netlist vout {pbias ""}} {
    set vin [dict get $corner vdd]
    set pfet [sizer::kit::get $kit pfet]
    lassign [sizer::kit::get $kit probe] letter params
    set mp "@$letter.xdut.xmp.$letter$pfet"
    set helper "@$letter.xdut.xm14c_1.$letter$pfet"
    set vdsat [lindex $params 3]
    set loads [sizer::limits::kit_loads $kit]
    set control [list \
        "dc vgate 0 $vin 1m" \
        "let g14 = abs(deriv(i(vgate)))"]
    set index 0
    foreach load $loads {
        lappend control \
            "meas dc vg$index when i(vout)=$load" \
            "meas dc i13_$index find i(vgate) when i(vout)=$load" \
            "meas dc g14_$index find g14 when i(vout)=$load" \
            "set gate$index = \"\$&vg$index\"" \
            "set conductance$index = \"\$&g14_$index\""
        incr index
    }
    set index 0
    foreach load $loads {
        lappend control \
            "alter vgate dc = \$gate$index" \
            "op" \
            "echo \"fig: imp_$index = \$&i(vout)\"" \
            "echo \"fig: i13_$index = \$&i(vgate)\"" \
            "let vsg = v(vin) - v(gate)" \
            "echo \"fig: vsg_$index = \$&vsg\"" \
            "echo \"fig: vdsat_$index = \$&$mp\[$vdsat\]\"" \
            "echo \"fig: gmp_$index = \$&$mp\[gm\]\"" \
            "echo \"fig: gdsp_$index = \$&$mp\[gds\]\"" \
            "echo \"fig: g14_$index = \$conductance$index\""
        if {$pbias ne ""} {
            lappend control \
                "let vsd14c = v(vin) - v(xdut.s14a)" \
                "echo \"fig: vsd14c_$index = \$&vsd14c\"" \
                "let ih = abs($helper\[[lindex $params 0]\])" \
                "echo \"fig: ih_$index = \$&ih\""
        }
        lappend control \
            "ac dec 50 100 10g" \
            "let admittance = mag(i(vgate))" \
            "let knee = 1.41421356 * admittance\[0\]" \
            "set knee$index = \"\$&knee\"" \
            "meas ac pole_$index when admittance=\$knee$index cross=1" \
            "echo \"fig: pole_$index = \$&pole_$index\""
        incr index
    }
    sizer::spice::deck "mirror of MP and M14, [dict get $corner name]" $kit $corner 0 \
        [pair_circuit $kit $corner $netlist $vout $pbias] $control
}

# The first .subckt of a netlist names the cell.
proc sizer::pass::cellname {netlist} {
    if {![file readable $netlist]} {
        error "netlist not found: $netlist"
    }
    set fh [open $netlist]
    set text [read $fh]
    close $fh
    if {![regexp -line {^\.subckt\s+(\S+)} $text -> name]} {
        error "netlist has no .subckt: $netlist"
    }
    return $name
}

# Figures of one corner's run, as a row of the table. With the helper on (a run
# whose deck was given pbias), the row adds M14C's source-drain voltage and current.
# I13 is then the current of M14 and the helper together, which M13 sinks, and g14
# the conductance of both at the gate.
proc sizer::pass::mirror_row {kit name text {helper 0}} {
    set loads [sizer::limits::kit_loads $kit]
    set names {}
    set keys {vsg vdsat gmp gdsp g14 pole}
    foreach index {0 1} {
        lappend names imp_$index i13_$index vsg_$index vdsat_$index gmp_$index gdsp_$index g14_$index pole_$index
        if {$helper} {
            lappend names vsd14c_$index ih_$index
        }
    }
    if {$helper} {
        lappend keys vsd14c ih
    }
    set figures [sizer::spice::figures $text $names "mirror run $name"]
    set row [dict create corner $name]
    foreach index {0 1} load $loads {
        set imp [dict get $figures imp_$index]
        set i13 [dict get $figures i13_$index]
        if {abs($imp - $load) > 0.01 * $load} {
            error "mirror run $name: MP carries $imp A, not $load A"
        }
        if {$i13 <= 0} {
            error "mirror run $name: I13 is $i13 A at $load A"
        }
        foreach key {gmp gdsp g14 pole} {
            if {[dict get $figures ${key}_$index] <= 0} {
                error "mirror run $name: $key is [dict get $figures ${key}_$index] at $load A"
            }
        }
        dict set row ratio_$index [expr {$imp / $i13}]
        dict set row i13_$index $i13
        foreach key $keys {
            dict set row ${key}_$index [dict get $figures ${key}_$index]
        }
    }
    return $row
}

# WORST CORNER
# The lowest effective ratio at the heavy load draws the most I13.
proc sizer::pass::worst {rows key {sense min}} {
    if {![llength $rows]} {
        error "no rows to pick a worst $key from"
    }
    set best ""
    foreach row $rows {
        if {![dict exists $row $key]} {
            error "row [dict get $row corner] has no $key"
        }
        set value [dict get $row $key]
        if {$best eq ""
                || ($sense eq "min" && $value < [dict get $best $key])
                || ($sense eq "max" && $value > [dict get $best $key])} {
            set best $row
        }
    }
    return $best
}

# EDGE OF SATURATION
# One finger at VSD = 0.2 V and VSB = 0, swept in VSG. The width for the heavy load is taken
# where the model's VDSsat reaches 0.2 V.
proc sizer::pass::edge_deck {kit corner width} {
    set vin [dict get $corner vdd]
    set pfet [sizer::kit::get $kit pfet]
    set lmin [sizer::kit::get $kit lmin]
    lassign [sizer::kit::get $kit probe] letter params
    set mp "@$letter.xmp.$letter$pfet"
    set circuit [list \
        "vs s 0 $vin" \
        "vd d 0 [expr {$vin - 0.2}]" \
        "vg g 0 [expr {$vin - 0.8}]" \
        "xmp d g s s [sizer::kit::instance $kit pfet $width $lmin]"]
    set control [list \
        "let vsg = 0.3" \
        "while vsg < [expr {$vin - 0.05}]" \
        "  alter vg dc = $vin - vsg" \
        "  op" \
        "  echo \"fig: point = \$&vsg \$&i(vd) \$&$mp\[[lindex $params 3]\]\"" \
        "  let vsg = vsg + 0.01" \
        "end"]
    sizer::spice::deck "edge of saturation, [dict get $corner name]" $kit $corner 0 $circuit $control
}

# Width for $current at VDSsat = 0.2 V, from the points (vsg id vdsat) of one finger.
proc sizer::pass::edge_width {points width current} {
    set previous ""
    foreach point $points {
        lassign $point vsg id vdsat
        set id [expr {abs($id)}]
        if {$previous ne ""} {
            lassign $previous vsg0 id0 vdsat0
            if {$vdsat0 < 0.2 && $vdsat >= 0.2} {
                set t [expr {(0.2 - $vdsat0) / ($vdsat - $vdsat0)}]
                set density [expr {($id0 + $t * ($id - $id0)) / $width}]
                set edge [expr {$vsg0 + $t * ($vsg - $vsg0)}]
                return [list [expr {$current / $density}] $edge]
            }
        }
        set previous [list $vsg $id $vdsat]
    }
    error "VDSsat never crosses 0.2 V in the sweep"
}

# The point lines of an edge run: "fig: point = vsg id vdsat".
proc sizer::pass::edge_points {text where} {
    set points [sizer::spice::records $text point 3 $where]
    if {[llength $points] < 2} {
        error "$where: no sweep points"
    }
    return $points
}

# MISMATCH
# Each sample redraws the mismatch of every device (reset), sweeps the gate over a
# window around the nominal points and finds I13 at both loads.
proc sizer::pass::mismatch_deck {kit corner netlist vout vsg_low vsg_high count seed} {
    set vin [dict get $corner vdd]
    set from [format %.3f [expr {max(0.0, $vin - $vsg_high - 0.15)}]]
    set to [format %.3f [expr {$vin - $vsg_low + 0.15}]]
    set control [list \
        "setseed $seed" \
        "let sample = 0" \
        "while sample < $count" \
        "  reset" \
        "  dc vgate $from $to 1m"]
    set index 0
    foreach load [sizer::limits::kit_loads $kit] {
        lappend control "  meas dc i13_$index find i(vgate) when i(vout)=$load"
        incr index
    }
    lappend control \
        "  echo \"fig: sample = \$&i13_0 \$&i13_1\"" \
        "  destroy all" \
        "  let sample = sample + 1" \
        "end"
    sizer::spice::deck "mirror of MP and M14 over mismatch, [dict get $corner name]" $kit $corner 1 \
        [pair_circuit $kit $corner $netlist $vout] $control
}

proc sizer::pass::mismatch_samples {text where} {
    set samples [sizer::spice::records $text sample 2 $where]
    foreach sample $samples {
        if {[lindex $sample 0] <= 0 || [lindex $sample 1] <= 0} {
            error "$where: a sample without current: $sample"
        }
    }
    if {![llength $samples]} {
        error "$where: no samples"
    }
    return $samples
}

# Spread of I13 over mismatch at one corner, around the gate voltages of its mirror
# row. Samples come in fixed chunks with fixed seeds, so the draw does not depend on
# the jobs. Returns mean, sigma and relative sigma at both loads.
proc sizer::pass::mismatch_spread {kit corner netlist vout row samples work jobs} {
    set chunk 25
    set dirs {}
    for {set first 0} {$first < $samples} {incr first $chunk} {
        set dir [file join $work mismatch_[expr {$first / $chunk}]]
        file delete -force $dir
        sizer::spice::prepare $dir $kit [mismatch_deck $kit $corner $netlist $vout \
            [dict get $row vsg_0] [dict get $row vsg_1] [expr {min($chunk, $samples - $first)}] \
            [expr {1000 + $first / $chunk}]]
        lappend dirs $dir
    }
    set outputs [sizer::spice::run $dirs $jobs]
    set drawn {}
    foreach dir $dirs {
        lappend drawn {*}[mismatch_samples [dict get $outputs $dir] "mismatch run [file tail $dir]"]
    }
    set result [spread $drawn]
    foreach index {0 1} {
        dict set result relative_$index [expr {[dict get $result sigma_$index] / [dict get $result mean_$index]}]
    }
    return $result
}

# Mean and sigma of I13 at each load.
proc sizer::pass::spread {samples} {
    set count [llength $samples]
    if {$count < 2} {
        error "too few samples for a sigma: $count"
    }
    set result [dict create count $count]
    foreach index {0 1} {
        set sum 0.0
        foreach sample $samples { set sum [expr {$sum + [lindex $sample $index]}] }
        set mean [expr {$sum / $count}]
        set squares 0.0
        foreach sample $samples {
            set squares [expr {$squares + ([lindex $sample $index] - $mean) ** 2}]
        }
        dict set result mean_$index $mean
        dict set result sigma_$index [expr {sqrt($squares / ($count - 1))}]
    }
    return $result
}

# REPORT
proc sizer::pass::commit {} {
    set root $sizer::root
    if {[catch {exec git -C $root rev-parse --short HEAD} head]} {
        return "no commit"
    }
    if {[catch {exec git -C $root status --porcelain --untracked-files=no} dirty] || $dirty ne ""} {
        append head " with uncommitted changes"
    }
    return $head
}

proc sizer::pass::report {kit cell rows edges spread command choices} {
    set ua 1e6
    lassign [lmap load [sizer::limits::kit_loads $kit] {format "%s mA" [milliamps $load]}] light heavy
    set worst [worst $rows ratio_1 min]
    set low [worst $rows i13_0 min]
    set width [expr {[dict get $choices mp_finger_w] * [dict get $choices mp_fingers]}]
    set m14 [expr {[dict get $choices m14_w] / double([dict get $choices m14_stack])}]
    set rest [sizer::size::rest_current $choices]

    lappend text "# Pass device and subtractor mirror ($kit)" ""
    lappend text "MP is a pfet at minimum L, [format %.0f $width] um wide\
        ([dict get $choices mp_fingers] fingers of [dict get $choices mp_finger_w] um).\
        M14 is a stack of [dict get $choices m14_stack] devices of [dict get $choices m14_w] um at the same L,\
        which draws like one device of [format %.2f $m14] um, so the drawn ratio K is [format %.0f [expr {$width / $m14}]].\
        Each corner holds vout at the output voltage and vin at the corner's supply, and sweeps the MP gate.\
        At each load the sweep gives the gate voltage at which MP carries the load current, and I13 is the\
        current of the M14 stack at that gate voltage. The effective ratio is the load current over I13.\
        The pass cell's pbias port is tied to vin here, which turns the helper diode M14A off, so the table is\
        of MP and M14 alone; the sizer's own mirror rows run the helper from a pbias reference." ""
    lappend text "| Corner | vin (V) | Ratio at $light | Ratio at $heavy | MP VSG at $heavy (V) | MP VDSsat at $heavy (V) | I13 at $light (uA) | I13 at $heavy (uA) |"
    lappend text "|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        lappend text [format "| %s | %.2f | %.0f | %.0f | %.3f | %.3f | %.2f | %.2f |" \
            [dict get $row corner] [dict get $row vin] [dict get $row ratio_0] [dict get $row ratio_1] \
            [dict get $row vsg_1] [dict get $row vdsat_1] \
            [expr {[dict get $row i13_0] * $ua}] [expr {[dict get $row i13_1] * $ua}]]
    }
    lappend text ""
    set i13 [dict get $worst i13_1]
    lappend text [format "The worst effective ratio at $heavy is %.0f at %s, where I13 is %.2f uA.\
        With the other branches at their budget of %.1f uA at tt, the quiescent current at $heavy\
        is about %.1f uA. The least I13 at $light is %.2f uA at %s, which sets the lowest gate pole." \
        [dict get $worst ratio_1] [dict get $worst corner] [expr {$i13 * $ua}] [expr {$rest * $ua}] \
        [expr {($i13 + $rest) * $ua}] [expr {[dict get $low i13_0] * $ua}] [dict get $low corner]]
    lappend text ""

    lappend text "## Mismatch" ""
    set relative [expr {[dict get $spread sigma_1] / [dict get $spread mean_1]}]
    set three [expr {$i13 * (1 + 3 * $relative)}]
    lappend text [format "At tt, %d mismatch samples (fixed seeds, chunks of 25) give I13 at $heavy of %.2f uA mean\
        with a sigma of %.2f uA (%.1f %%), and at $light %.3f uA with a sigma of %.3f uA.\
        Scaled to the worst corner, I13 at $heavy reaches %.2f uA at 3 sigma, and the quiescent current about %.1f uA." \
        [dict get $spread count] [expr {[dict get $spread mean_1] * $ua}] [expr {[dict get $spread sigma_1] * $ua}] \
        [expr {100 * $relative}] [expr {[dict get $spread mean_0] * $ua}] [expr {[dict get $spread sigma_0] * $ua}] \
        [expr {$three * $ua}] [expr {($three + $rest) * $ua}]]
    lappend text ""

    lappend text "## Edge of saturation" ""
    lappend text "One finger at VSD = 0.2 V and VSB = 0 is swept in VSG. The width that carries $heavy where the\
        model's VDSsat reaches 0.2 V is:" ""
    lappend text "| Corner | VSG at the edge (V) | Width for $heavy (um) |" "|---|---|---|"
    set need 0
    dict for {name edge} $edges {
        lassign $edge needed vsg
        lappend text [format "| %s | %.3f | %.0f |" $name $vsg $needed]
        set need [expr {max($need, $needed)}]
    }
    lappend text "" [format "The larger need is %.0f um, and MP is drawn %.0f um wide." $need $width] ""
    lappend text "Made by \`$command\` at commit [commit]."
    return [join $text \n]\n
}
