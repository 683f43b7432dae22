namespace eval sizer::op {}

# DEVICES OF A NETLIST
# Every kit transistor under the cell, with its instance path as ngspice names it
# inside xdut (xdut.xpass.xmp) and its model. Subcircuits that are not defined in
# the netlist must be kit devices; any other is an error.
proc sizer::op::devices {netlist cell kit} {
    if {![file readable $netlist]} {
        error "netlist not found: $netlist"
    }
    set fh [open $netlist]
    set text [::read $fh]
    close $fh

    # join continuation lines, then collect the subcircuits
    regsub -all {\n\+} $text { } text
    set cells [dict create]
    set current ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set current [string tolower $name]
            dict set cells $current {}
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set current ""
        } elseif {$current ne "" && [regexp -nocase {^x\S*\s} $line]} {
            dict lappend cells $current $line
        }
    }
    set models [list [sizer::kit::get $kit nfet] [sizer::kit::get $kit pfet]]
    set cell [string tolower $cell]
    if {![dict exists $cells $cell]} {
        error "netlist $netlist has no subcircuit $cell"
    }
    walk $cells $cell xdut $models 0
}

proc sizer::op::walk {cells cell path models depth} {
    if {$depth > 8} {
        error "subcircuits nest too deep at $path"
    }
    set found {}
    foreach line [dict get $cells $cell] {
        set words [regexp -all -inline {\S+} $line]
        set name [string tolower [lindex $words 0]]
        set subcircuit ""
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} break
            set subcircuit [string tolower $word]
        }
        if {$subcircuit in $models} {
            lappend found [list $path.$name $subcircuit [lrange $words 1 2]]
        } elseif {[dict exists $cells $subcircuit]} {
            lappend found {*}[walk $cells $subcircuit $path.$name $models [expr {$depth + 1}]]
        } elseif {![string match *cap* $subcircuit]} {
            error "instance $path.$name is of $subcircuit, which is neither defined nor a kit transistor"
        }
    }
    return $found
}

# The probe of one device parameter, as ngspice names it.
proc sizer::op::probe {kit path model parameter} {
    set letter [lindex [sizer::kit::get $kit probe] 0]
    return "@$letter.$path.$letter$model\[$parameter\]"
}

# LOAD
# The load of the sign-off benches: the row's current while vout is above 0.2 V,
# falling smoothly to zero at 0 V, so that no operating-point search can pull vout
# below ground. Above 0.2 V it is an ideal current source, at DC and at AC.
proc sizer::op::load {current} {
    set u "min(max(v(vout) / 0.2, 0), 1)"
    return "bload vout 0 i = $current * $u * $u * (3 - 2 * $u)"
}

# OPERATING-POINT DECK
# The regulator closed (vfb on vout) with an ideal reference and load. Each device
# prints "fig: device = index vds vdsat id", with the kit's names of those values.
proc sizer::op::deck {kit corner netlist cell load devices} {
    lassign [lindex [sizer::kit::get $kit probe] 1] id - - vdsat
    set circuit [list ".include [file normalize $netlist]" \
        "vin vin 0 [dict get $corner vdd]" \
        "vref vref 0 [dict get $corner params vref]" \
        [load $load] \
        "xdut vin vout vout vref 0 $cell"]
    set control [list "op" \
        "echo \"fig: vout = \$&v(vout)\"" \
        "let iq = -i(vin) - $load" \
        "echo \"fig: iq = \$&iq\"" \
        "echo \"fig: gate = \$&v(xdut.gate)\"" \
        "echo \"fig: x1 = \$&v(xdut.x1)\"" \
        "echo \"fig: out2 = \$&v(xdut.out2)\""]
    set index 0
    foreach device $devices {
        lassign $device path model
        set names {}
        foreach parameter [list vds $vdsat $id] {
            lappend control "let p$parameter = [probe $kit $path $model $parameter]"
            lappend names "\$&p$parameter"
        }
        lappend control "echo \"fig: device = $index [join $names { }]\""
        incr index
    }
    sizer::spice::deck "operating point of $cell, [dict get $corner name], [sizer::pass::milliamps $load] mA" \
        $kit $corner 0 $circuit $control
}

# Figures of one run: a dict with vout, iq, gate, x1, out2 and devices, a list of
# {vds vdsat id} in the order of the deck's devices.
proc sizer::op::parse {text count where} {
    set scalars {}
    set records {}
    foreach line [split $text \n] {
        if {[string match "fig: device =*" $line]} {
            lappend records $line
        } else {
            lappend scalars $line
        }
    }
    set figures [sizer::spice::figures [join $scalars \n] {vout iq gate x1 out2} $where]
    set devices [lrepeat $count ""]
    foreach record [sizer::spice::records [join $records \n] device 4 $where] {
        lassign $record index vds vdsat id
        if {![string is integer -strict $index] || $index < 0 || $index >= $count} {
            error "$where: device index $index out of range"
        }
        lset devices $index [list $vds $vdsat $id]
    }
    foreach entry $devices {
        if {$entry eq ""} {
            error "$where: a device printed nothing"
        }
    }
    dict set figures devices $devices
    return $figures
}

# SATURATION
# The top device of a series stack is judged; devices inside a stack run with a
# small VDS by design. Signs follow the device, so a pfet compares magnitudes.
proc sizer::op::spare {vds vdsat} {
    expr {abs($vds) - abs($vdsat)}
}

# The instance at the drain end of each stack and every single device, by name.
# Stacks are named NAME_1 to NAME_n from the drain down.
proc sizer::op::judged {path} {
    set name [lindex [split $path .] end]
    if {[regexp {^(x.*)_([0-9]+)$} $name -> base position]} {
        return [expr {$position == 1}]
    }
    return 1
}

# Devices that run out of saturation by design: a diode-connected device (drain on
# its own gate), whose VDS is its VGS and in weak inversion falls under the 4 kT/q
# that the models give as VDSsat, and the devices named below.
proc sizer::op::by_design {name {nets {}}} {
    if {[llength $nets] == 2 && [lindex $nets 0] eq [lindex $nets 1]} {
        return "diode-connected, VGD = 0"
    }
    set reasons {
        MP   "held at the 0.2 V dropout at the lowest input, where it is sized at the edge of saturation"
        MBR  "the beta multiplier's resistor, in triode"
        MBC2 "the lower device of the nfet self-cascode diode, in triode"
        MBC4 "the lower device of the pfet self-cascode diode, in triode"
        MS2  "the start-up leg's pull-up, held in triode once the core runs"
        M14C "the helper's feed, in triode at light load, where it adds its conductance to M14's, and a current cap at full load"
    }
    set base [regsub {_[0-9]+$} [string toupper $name] {}]
    if {[dict exists $reasons $base]} {
        return [dict get $reasons $base]
    }
    return ""
}

# The least spare over the runs of each judged device. Runs is a list of
# {corner load figures}. Returns {path spare corner load vds vdsat} a device.
proc sizer::op::least_spares {devices runs} {
    set rows {}
    set index 0
    foreach device $devices {
        lassign $device path model nets
        if {[judged $path]} {
            set best ""
            foreach run $runs {
                lassign $run corner load figures
                lassign [lindex [dict get $figures devices] $index] vds vdsat
                set spare [spare $vds $vdsat]
                if {$best eq "" || $spare < [lindex $best 1]} {
                    set best [list $path $spare $corner $load $vds $vdsat $nets]
                }
            }
            lappend rows $best
        }
        incr index
    }
    return $rows
}

# RESULTS FILE
# One line a run and one a judged device, each a list of a kind and key-value pairs.
# The current of the device named by the last part of its path, one of $names: M13's
# is I13, M14C's top unit the helper's feed.
proc sizer::op::current {devices figures names what} {
    set index 0
    foreach device $devices {
        if {[lindex [split [lindex $device 0] .] end] in $names} {
            return [expr {abs([lindex [dict get $figures devices] $index 2])}]
        }
        incr index
    }
    error "no $what among the devices"
}

proc sizer::op::i13 {devices figures} {
    current $devices $figures {xm13 xm13_1} M13
}

proc sizer::op::helper {devices figures} {
    current $devices $figures {xm14c_1} M14C
}

proc sizer::op::write {path devices results {small {}}} {
    set lines {}
    foreach entry $small {
        lassign $entry corner load figures
        lappend lines [list ac $corner $load {*}$figures]
    }
    foreach result $results {
        lassign $result corner load figures
        set line [list run $corner $load]
        foreach key {vout iq gate x1 out2} {
            lappend line $key [dict get $figures $key]
        }
        lappend line i13 [i13 $devices $figures] helper [helper $devices $figures]
        lappend lines $line
    }
    foreach row [least_spares $devices $results] {
        lassign $row device spare corner load vds vdsat
        lappend lines [list device $device spare $spare corner $corner load $load vds $vds vdsat $vdsat]
    }
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts $fh [join $lines \n]
    close $fh
}

# Runs are keyed by corner and load, the load written as %g.
proc sizer::op::key {corner load} {
    if {![string is double -strict $load]} {
        error "load is not a number: $load"
    }
    list $corner [format %g $load]
}

# Name-number pairs of one line, all numbers, $count values or any even count.
proc sizer::op::numbers {path number kind values {count ""}} {
    if {![llength $values] || [llength $values] % 2 || ($count ne "" && [llength $values] != $count)} {
        error "$path:$number: garbled $kind line"
    }
    foreach {key value} $values {
        if {![string is double -strict $value]} {
            error "$path:$number: $key is not a number: $value"
        }
    }
    dict create {*}$values
}

# Reads a results file into {runs devices ac}: runs and ac as dicts of "corner
# load" to figures, devices as a dict of path to its least spare and where.
proc sizer::op::read {path} {
    if {![file readable $path]} {
        error "operating-point results not found: $path"
    }
    set fh [open $path]
    set lines [split [::read $fh] \n]
    close $fh
    set runs [dict create]
    set devices [dict create]
    set small [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line} count] || $count < 3} {
            error "$path:$number: garbled line"
        }
        switch -- [lindex $line 0] {
            run {
                dict set runs [key {*}[lrange $line 1 2]] [numbers $path $number run [lrange $line 3 end] 14]
            }
            ac {
                dict set small [key {*}[lrange $line 1 2]] [numbers $path $number ac [lrange $line 3 end]]
            }
            device {
                set values [lrange $line 2 end]
                if {[llength $values] != 10} {
                    error "$path:$number: garbled device line"
                }
                dict set devices [lindex $line 1] [dict create {*}$values]
            }
            default {
                error "$path:$number: unknown line kind [lindex $line 0]"
            }
        }
    }
    if {![dict size $runs] || ![dict size $devices]} {
        error "$path: no runs or no devices"
    }
    list $runs $devices $small
}

# REPORT
proc sizer::op::section {kit devices results {small {}} {predicted {}}} {
    set vin {}
    set text [list "## $kit (ldo_$kit)" "" \
        "| Corner | Load (mA) | vout (V) | Iq (uA) | I13 (uA) | Helper (uA) | MP gate (V) | x1 (V) | out2 (V) |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach result $results {
        lassign $result corner load figures
        lappend text [format "| %s | %s | %.4f | %.2f | %.2f | %.2f | %.3f | %.3f | %.3f |" $corner [sizer::pass::milliamps $load] \
            [dict get $figures vout] [expr {[dict get $figures iq] * 1e6}] \
            [expr {[i13 $devices $figures] * 1e6}] [expr {[helper $devices $figures] * 1e6}] \
            [dict get $figures gate] [dict get $figures x1] [dict get $figures out2]]
    }
    if {[llength $small]} {
        lappend text "" "Small-signal benches at tt, each against the sizer's prediction in design/$kit.params.tcl\
            (measured / predicted). Stage gains are node ratios at 1 mHz with vout held and the loop open at AC;\
            the gate pole is where the gain of stage 3 falls by 3 dB; the subtractor gain is the MP gate over vin\
            with out2 and vout held; the DC PSR is vout over vin at 10 Hz, closed loop." "" \
            "| Load (mA) | Stage 1 | Stage 2 | Stage 3 | Subtractor | Gate pole (kHz) | DC PSR (dB) |" \
            "|---|---|---|---|---|---|---|"
        foreach entry $small {
            lassign $entry corner load figures
            set name [sizer::pass::milliamps $load]mA
            set pole [expr {[dict exists $predicted gate_pole_${name}_tt] \
                ? [format %.0f [expr {[dict get $predicted gate_pole_${name}_tt] / 1e3}]] : "-"}]
            lappend text [format "| %s | %.0f / %.0f | %.2f / %.2f | %.2f / %.2f | %.4f / %.4f | %.0f / %s | %.1f / %.1f |" \
                [sizer::pass::milliamps $load] \
                [dict get $figures stage1_gain] [dict get $predicted stage1_gain_$name] \
                [dict get $figures stage2_gain] [dict get $predicted stage2_gain_$name] \
                [dict get $figures stage3_gain] [dict get $predicted stage3_gain_$name] \
                [dict get $figures subtractor_gain] [dict get $predicted subtractor_gain_$name] \
                [expr {[dict get $figures gate_pole] / 1e3}] $pole \
                [dict get $figures dc_psr_db] [dict get $predicted dc_psr_db_$name]]
        }
    }
    lappend text "" "Each device below is the single device or the drain end of a series stack, at the run where\
        VDS is least above VDSsat. Magnitudes are given for pfets." "" \
        "| Device | VDS (V) | VDSsat (V) | Spare (mV) | Corner | Load (mA) | Saturated |" "|---|---|---|---|---|---|---|"
    set unsaturated {}
    set expected {}
    foreach row [least_spares $devices $results] {
        lassign $row device spare corner load vds vdsat nets
        set name [string toupper [string range [lindex [split $device .] end] 1 end]]
        set path [join [lrange [split $device .] 1 end-1] /]
        if {$path ne ""} { set name $path/$name }
        set saturated [expr {$spare >= 0 ? "yes" : "no"}]
        set reason [by_design [lindex [split $name /] end] $nets]
        if {$spare < 0 && $reason ne ""} {
            set saturated "no, by design"
            lappend expected "$name ($reason)"
        } elseif {$spare < 0} {
            lappend unsaturated $name
        }
        lappend text [format "| %s | %.3f | %.3f | %.0f | %s | %s | %s |" $name [expr {abs($vds)}] [expr {abs($vdsat)}] \
            [expr {$spare * 1e3}] $corner [sizer::pass::milliamps $load] $saturated]
    }
    lappend text ""
    if {[llength $expected]} {
        lappend text "Out of saturation by design: [join $expected {, }]." ""
    }
    if {[llength $unsaturated]} {
        lappend text "Not saturated in at least one run, against the design: [join $unsaturated {, }]." ""
    } else {
        lappend text "Every other judged device is saturated in every run." ""
    }
    join $text \n
}

proc sizer::op::document {sections command commit} {
    set text [list "# Operating point of the regulators" "" \
        "Each regulator runs closed loop (vfb on vout) with an ideal reference at the output voltage and an\
        ideal load current, on every corner of its limits file at 0.5 mA and 10 mA. The quiescent current\
        is the input current less the load. This file is generated by `$command` at commit $commit;\
        do not edit it." ""]
    join [concat $text $sections] \n
}

# SMALL-SIGNAL DECKS AT ONE CORNER
# Three benches around the same operating point, each with ideal elements in the
# bench only:
#   gains       vout held by a large capacitor, the loop closed at DC through a
#               large inductor and opened at AC, a source on vfb: the gain of each
#               stage from node ratios at 1 mHz, and the gate pole where the gain
#               of stage 3 falls by 3 dB
#   subtractor  out2 and vout held, a source on vin: the MP gate over vin at 1 Hz
#   psr         closed loop, a source on vin: vout over vin at 10 Hz
proc sizer::op::ac_deck {kit corner netlist cell load bench} {
    set circuit [list ".include [file normalize $netlist]" \
        "vref vref 0 [dict get $corner params vref]" \
        [load $load]]
    set vdd [dict get $corner vdd]
    switch -- $bench {
        gains {
            lappend circuit "vin vin 0 $vdd" "chold vout 0 1" "lloop vout vfb 1e9" "cinject vfb inject 1" \
                "vinject inject 0 dc 0 ac 1" "xdut vin vout vfb vref 0 $cell"
            set control [list "ac dec 20 1e-3 1e9" \
                "let stage1 = mag(v(xdut.x1) / v(vfb))" \
                "let stage2 = mag(v(xdut.out2) / v(xdut.x1))" \
                "let stage3 = mag(v(xdut.gate) / v(xdut.out2))" \
                "let s1 = stage1\[0\]" "let s2 = stage2\[0\]" "let s3 = stage3\[0\]" \
                "let knee = s3 / sqrt(2)" \
                "echo \"fig: stage1_gain = \$&s1\"" \
                "echo \"fig: stage2_gain = \$&s2\"" \
                "echo \"fig: stage3_gain = \$&s3\"" \
                "meas ac gate_pole when stage3=knee fall=1" \
                "echo \"fig: gate_pole = \$&gate_pole\""]
        }
        subtractor {
            lappend circuit "vin vin 0 dc $vdd ac 1" "chold vout 0 1e3" "chold2 xdut.out2 0 1e3" \
                "xdut vin vout vout vref 0 $cell"
            set control [list "ac dec 10 1 10" \
                "let ratio = mag(v(xdut.gate) / v(vin))" "let r = ratio\[0\]" \
                "echo \"fig: subtractor_gain = \$&r\""]
        }
        psr {
            lappend circuit "vin vin 0 dc $vdd ac 1" "xdut vin vout vout vref 0 $cell"
            set control [list "ac dec 10 10 100" \
                "let psr = db(mag(v(vout) / v(vin)))" "let p = psr\[0\]" \
                "echo \"fig: dc_psr_db = \$&p\""]
        }
        default {
            error "no bench $bench"
        }
    }
    sizer::spice::deck "$bench of $cell, [dict get $corner name], [sizer::pass::milliamps $load] mA" \
        $kit $corner 0 $circuit $control
}

# The figures that each small-signal bench prints.
proc sizer::op::ac_figures {bench} {
    dict get {gains {stage1_gain stage2_gain stage3_gain gate_pole} subtractor subtractor_gain psr dc_psr_db} $bench
}
