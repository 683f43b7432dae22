namespace eval sizer::decks {}

# CELLS FROM THEIR SCHEMATICS
# A cell is simulated from its own schematic: a candidate parameter file is
# written, the schematic drawn from it and netlisted, as the build does. The
# regulator brings every cell of the kit, drawn from the same file.
proc sizer::decks::cell_netlist {kit params cell path} {
    set folder [file dirname $path]
    file mkdir $folder
    set file [sizer::params::write [file join $folder params.tcl] "a sizing run" $params {}]
    set cells [expr {$cell eq "ldo_$kit" ? {} : [list $cell]}]
    exec tclsh [file join $sizer::root xschem draw.tcl] $kit $file $folder {*}$cells
    set ::env(LDO_PARAMS) $file
    set code [catch {exec bash [file join $sizer::root bin netlist] [file join $folder $cell.sch] $path sim} message]
    unset ::env(LDO_PARAMS)
    if {$code} {
        error "netlist of $cell failed: $message"
    }
    return $path
}

# PASS DEVICE AND M14 PAIR
# The pass cell alone, with the helper where $helper gives its counts {copies
# units} (M14A's copies of the M14 stack, M14C's units in parallel, each a stack of
# load_series units), or without it.
proc sizer::decks::pair_netlist {kit choices fingers m14_width stack path {helper {}}} {
    lassign [expr {[llength $helper] ? $helper : {0 0}}] copies units
    cell_netlist $kit [dict create kit $kit mp_l [dict get $choices mp_l] mp_finger_w [dict get $choices mp_finger_w] \
        mp_fingers $fingers m14_w [format %.3f $m14_width] m14_stack $stack m14a_copies $copies \
        unit_w [dict get $choices unit_w] unit_l [dict get $choices unit_l] \
        M14C_m $units M14C_series [dict get $choices load_series]] ldo_pass_$kit $path
}

# Mirror rows of the pair on every corner. With the helper, $bias gives the bias
# run of each corner, whose pfet unit current feeds the pbias reference.
proc sizer::decks::pair_rows {kit choices fingers m14_width stack work jobs {helper {}} {bias {}}} {
    set netlist [pair_netlist $kit $choices $fingers $m14_width $stack [file join $work pair.spice] $helper]
    set vout [sizer::kit::get $kit vout]
    set dirs {}
    set names [sizer::limits::corner_names $kit]
    foreach name $names {
        set corner [sizer::limits::kit_corner $kit $name]
        set dir [file join $work $name]
        file delete -force $dir
        set pbias ""
        if {[llength $helper]} {
            set pbias [list [dict get $bias $name unit_p] [dict get $choices load_series] \
                [dict get $choices unit_w] [dict get $choices unit_l]]
        }
        sizer::spice::prepare $dir $kit [sizer::pass::mirror_deck $kit $corner $netlist $vout $pbias]
        lappend dirs $dir
    }
    set outputs [sizer::spice::run $dirs $jobs]
    set rows {}
    foreach name $names dir $dirs {
        lappend rows [sizer::pass::mirror_row $kit $name [dict get $outputs $dir] [llength $helper]]
    }
    return $rows
}

# NOISE
# Input-referred noise of one device, integrated from 100 Hz to 100 kHz, at tt. The
# gate is biased from the table for the current; a noiseless current-controlled
# source turns the drain current into the output voltage.
proc sizer::decks::noise_deck {kit kind width l current} {
    set sign [expr {$kind eq "pfet" ? -1 : 1}]
    set vds [expr {$sign * [lindex [sizer::kit::get $kit vin] 0] / 2.0}]
    set point [sizer::table::lookup [sizer::table::get $kit tt $kind $l] id_w [expr {$current / $width}]]
    set vgs [expr {$sign * [dict get $point vgs]}]
    sizer::spice::deck "noise of one $kind, $width x $l" $kit [sizer::limits::kit_corner $kit tt] 0 \
        [list "vd d 0 $vds" "vg g 0 dc $vgs ac 1" "hout out 0 vd 1" \
            "xm d g 0 0 [sizer::kit::instance $kit $kind $width $l]"] \
        [list "noise v(out) vg dec 20 100 100k" "setplot noise2" "echo \"fig: noise = \$&inoise_total\""]
}

proc sizer::decks::noise {kit kind width l current work jobs} {
    set dir [file join $work noise_${kind}_[format %.4g $width]]
    file delete -force $dir
    sizer::spice::prepare $dir $kit [noise_deck $kit $kind $width $l $current]
    set figures [sizer::spice::figures [dict get [sizer::spice::run [list $dir] $jobs] $dir] noise]
    dict get $figures noise
}

# TAIL NODE
# The input pair's source with its body at ground, from an operating point of one
# side: the tables hold VSB = 0 only, which would put the tail high by the body effect.
proc sizer::decks::tail_voltage {kit corner choices shapes current vref work} {
    set facts [sizer::limits::kit_corner $kit $corner]
    set shape [dict get $shapes M1]
    set width [expr {[dict get $shape parallel] * [dict get $choices unit_w]}]
    set length [expr {[dict get $shape series] * [dict get $choices unit_l]}]
    set dir [file join $work tail_$corner]
    file delete -force $dir
    sizer::spice::prepare $dir $kit [sizer::spice::deck "tail node, $corner" $kit $facts 0 \
        [list "vd d 0 [dict get $facts vdd]" "vg g 0 $vref" "itail tail 0 $current" \
            "xm d g tail 0 [sizer::kit::instance $kit nfet $width $length]"] \
        [list "op" "echo \"fig: tail = \$&v(tail)\""]]
    dict get [sizer::spice::figures [dict get [sizer::spice::run [list $dir]] $dir] tail "tail run $corner"] tail
}

# NODES FROM SMALL OPERATING POINTS
# A device drawn as the schematic draws it, units of the unit width in parallel
# (m) and in series, every gate on g and every body on the device's rail (ground,
# or the supply for a pfet), from node top to node bottom. The tables hold one
# device of the kit's width at VSB = 0, which misses the body effect and the
# threshold of the narrow short units by tens of millivolts: M6 of SKY130 as one
# device 3 um wide put the folding node 41 mV above three units of 1 um.
proc sizer::decks::stack_lines {kit choices shapes name top bottom rail} {
    set shape [dict get $shapes $name]
    set kind [dict get $shape kind]
    foreach key {parallel series} {
        set count [dict get $shape $key]
        if {![string is integer -strict $count] || $count < 1} {
            error "$name: units $key is not a whole count: $count"
        }
    }
    set series [dict get $shape series]
    set device "[sizer::kit::instance $kit $kind [dict get $choices unit_w] [dict get $choices unit_l]]\
        m=[dict get $shape parallel]"
    # a pfet's source is the upper node, an nfet's the lower
    set lines {}
    set upper $top
    for {set index 1} {$index <= $series} {incr index} {
        set lower [expr {$index == $series ? $bottom : "n$index"}]
        if {$kind eq "pfet"} {
            lappend lines "xm$index $lower g $upper $rail $device"
        } else {
            lappend lines "xm$index $upper g $lower $rail $device"
        }
        set upper $lower
    }
    return $lines
}

proc sizer::decks::node_numbers {name args} {
    foreach {what value} $args {
        if {![string is double -strict $value]} {
            error "$name: the $what is not a number: $value"
        }
    }
}

# The source voltage of a device with its current forced into the source and its
# gate and drain held.
proc sizer::decks::source_deck {kit corner choices shapes name gate drain current} {
    node_numbers $name gate $gate drain $drain current $current
    if {$current <= 0} {
        error "$name: no current to force: $current"
    }
    set facts [sizer::limits::kit_corner $kit $corner]
    if {[dict get $shapes $name kind] eq "pfet"} {
        set circuit [list "vrail rail 0 [dict get $facts vdd]" "isource rail s $current" \
            {*}[stack_lines $kit $choices $shapes $name s d rail]]
    } else {
        set circuit [list "vrail rail 0 0" "isource s 0 $current" {*}[stack_lines $kit $choices $shapes $name d s rail]]
    }
    sizer::spice::deck "source of $name, $corner" $kit $facts 0 [list "vd d 0 $drain" "vg g 0 $gate" {*}$circuit] \
        [list "op" "echo \"fig: node = \$&v(s)\""]
}

# The gate voltage of a device carrying its current with its drain on its gate.
proc sizer::decks::diode_deck {kit corner choices shapes name current} {
    node_numbers $name current $current
    if {$current <= 0} {
        error "$name: no current to force: $current"
    }
    set facts [sizer::limits::kit_corner $kit $corner]
    if {[dict get $shapes $name kind] eq "pfet"} {
        set circuit [list "vrail rail 0 [dict get $facts vdd]" "isource g 0 $current" \
            {*}[stack_lines $kit $choices $shapes $name rail g rail]]
    } else {
        set circuit [list "vrail rail 0 0" "isource 0 g $current" {*}[stack_lines $kit $choices $shapes $name g 0 rail]]
    }
    sizer::spice::deck "gate of $name, $corner" $kit $facts 0 $circuit \
        [list "op" "echo \"fig: node = \$&v(g)\""]
}

# Node voltages of stage 1 at one corner, each from the sizer's own figures: x1
# as the gate of M11 and the mirror gate a1 as that of M9, the folding node and
# the mirror drains as the sources of the cascodes M6 and M8 on the bias run's vcp
# and vcn with their drains on x1, the tail as the source of M1 on vref. Points is
# a list of a name and an M11 current, one a load; returns a dict of name to nodes.
proc sizer::decks::stage1_nodes {kit corner choices shapes currents entry vref points work jobs} {
    set vin [dict get [sizer::limits::kit_corner $kit $corner] vdd]
    foreach key {vcp vcn} {
        if {![dict exists $entry $key] || ![string is double -strict [dict get $entry $key]]} {
            error "the bias run gives no $key"
        }
    }
    set branch [dict get $currents branch]
    set decks [list [list a1 "" [diode_deck $kit $corner $choices $shapes M9 $branch]] \
        [list tail "" [source_deck $kit $corner $choices $shapes M1 $vref $vin [dict get $currents pair]]]]
    foreach {point i11} $points {
        if {![string is double -strict $i11] || $i11 <= 0} {
            error "M11 carries no current at $point: $i11"
        }
        lappend decks [list x1 $point [diode_deck $kit $corner $choices $shapes M11 $i11]]
    }
    set shared [run_nodes $kit $corner $decks $work $jobs]
    set found [dict create]
    set decks {}
    foreach {point i11} $points {
        set x1 [dict get $shared x1 $point]
        dict set found $point [dict create vin $vin x1 $x1 a1 [dict get $shared a1 ""] tail [dict get $shared tail ""]]
        lappend decks [list fold $point [source_deck $kit $corner $choices $shapes M6 [dict get $entry vcp] $x1 $branch]] \
            [list drain10 $point [source_deck $kit $corner $choices $shapes M8 [dict get $entry vcn] $x1 $branch]]
    }
    dict for {node values} [run_nodes $kit $corner $decks $work $jobs] {
        dict for {point value} $values {
            dict set found $point $node $value
        }
    }
    return $found
}

# Runs decks given as node, point and deck text; returns a dict of node and point
# to the node voltage.
proc sizer::decks::run_nodes {kit corner decks work jobs} {
    set dirs {}
    foreach entry $decks {
        lassign $entry node point deck
        set dir [file join $work stage1_${corner}_$node[expr {$point eq "" ? "" : "_$point"}]]
        file delete -force $dir
        sizer::spice::prepare $dir $kit $deck
        lappend dirs $dir
    }
    set outputs [sizer::spice::run $dirs $jobs]
    set found [dict create]
    foreach entry $decks dir $dirs {
        lassign $entry node point
        dict set found $node $point [dict get [sizer::spice::figures [dict get $outputs $dir] node \
            "$node run[expr {$point eq "" ? "" : " at $point"}], $corner"] node]
    }
    return $found
}
