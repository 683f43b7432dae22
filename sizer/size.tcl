namespace eval sizer::size {
    variable required {
        mp_l mp_finger_w m14_stack unit_w unit_l pair_series load_series m11_series min_intrinsic_gain
        ib1 branch ib2 bias_core bias_legs bias_spread
        gmid_pair gmid_source gmid_cascode gmid_stage2
        headroom_margin sink_margin i13_target i13_budget
        offset_budget offset_systematic offset_sigma offset_pair offset_loads noise_pair noise_loads
    }
}

# CHOICES
# design/KIT.tcl is read in a safe interpreter, so it can only set values.
proc sizer::size::choices {kit {path ""}} {
    variable required
    sizer::kit::get $kit nfet
    if {$path eq ""} {
        set path [file join $sizer::root design $kit.tcl]
    }
    if {![file readable $path]} {
        error "choices file not found: $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set child [interp create -safe]
    set code [catch {$child eval $text} message]
    if {!$code} {
        set code [catch {$child eval {array get choice}} pairs]
    }
    interp delete $child
    if {$code} {
        error "choices file $path does not read: $message"
    }
    set choices [dict create {*}$pairs]
    foreach key $required {
        if {![dict exists $choices $key]} {
            error "choices file $path has no $key"
        }
        if {![string is double -strict [dict get $choices $key]]} {
            error "choices file $path: $key is not a number: [dict get $choices $key]"
        }
    }
    return $choices
}

# Bias, stage 1 and stage 2: the tt currents, with the bias spread on other corners.
proc sizer::size::rest_current {choices corner} {
    set total 0.0
    foreach key {bias_core bias_legs ib1 ib2} {
        set total [expr {$total + [dict get $choices $key]}]
    }
    set total [expr {$total + 2 * [dict get $choices branch]}]
    if {$corner ne "tt"} {
        set total [expr {$total * [dict get $choices bias_spread]}]
    }
    return $total
}

# DEVICES FROM THE TABLES
# A device of the given width and length carrying $current, read from its table.
proc sizer::size::operating {kit corner kind l width current} {
    set table [sizer::table::get $kit $corner $kind $l]
    set point [sizer::table::lookup $table id_w [expr {$current / $width}]]
    set gm [expr {[dict get $point gm_id] * $current}]
    dict create kind $kind current $current width $width vgs [dict get $point vgs] \
        gm_id [dict get $point gm_id] gm $gm gds [expr {$gm / [dict get $point gm_gds]}] \
        vdsat [dict get $point vdsat] cgg [expr {[dict get $point cgg_w] * $width}]
}

# UNIT TRANSISTOR
# The intrinsic gain of both kinds at the unit L and each gm/ID target.
proc sizer::size::unit_check {kit choices} {
    set l [dict get $choices unit_l]
    set least ""
    foreach kind {nfet pfet} {
        set table [sizer::table::get $kit tt $kind $l]
        foreach key {gmid_pair gmid_source gmid_cascode gmid_stage2} {
            set point [sizer::table::lookup $table gm_id [dict get $choices $key]]
            set gain [dict get $point gm_gds]
            if {$least eq "" || $gain < [lindex $least 0]} {
                set least [list $gain $kind $key [dict get $point id_w]]
            }
        }
    }
    return $least
}

# EDGE OF SATURATION FROM THE VDS TABLE
# MP at VSD = 0.2 V: the width for 10 mA where the model's VDSsat reaches 0.2 V.
proc sizer::size::edge_width {kit corner current} {
    set l [sizer::kit::get $kit lmin]
    set table [sizer::table::at_vds [sizer::table::get $kit $corner pfet $l vds] 0.2]
    set point [sizer::table::lookup $table vdsat 0.2]
    list [expr {$current / [dict get $point id_w]}] [dict get $point vgs]
}

proc sizer::size::pass_width {kit choices current} {
    set widths {}
    foreach corner {ss_cold ss_hot} {
        lassign [edge_width $kit $corner $current] width vgs
        lappend widths [list $corner $width $vgs]
    }
    set widest [greatest $widths 1]
    set finger [dict get $choices mp_finger_w]
    set fingers [expr {int(ceil([lindex $widest 1] / $finger - 1e-9))}]
    dict create widths $widths corner [lindex $widest 0] need [lindex $widest 1] fingers $fingers \
        width [expr {$fingers * $finger}]
}

# PICKS
# The entry of a list of lists with the greatest or least element at $index.
proc sizer::size::greatest {entries index} {
    if {![llength $entries]} { error "nothing to pick from" }
    set best [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {[lindex $entry $index] > [lindex $best $index]} { set best $entry }
    }
    return $best
}

proc sizer::size::least {entries index} {
    if {![llength $entries]} { error "nothing to pick from" }
    set best [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {[lindex $entry $index] < [lindex $best $index]} { set best $entry }
    }
    return $best
}

# CHECKS
proc sizer::size::headroom_ok {vds vdsat margin} {
    expr {$vds >= $vdsat + $margin - 1e-12}
}

proc sizer::size::at_most {value limit} {
    expr {$value <= $limit + 1e-15}
}

# PASS DEVICE AND M14 PAIR
# A netlist of MP and the M14 stack for the pair runs, in the kit's own units.
proc sizer::size::pair_netlist {kit choices fingers m14_width path} {
    set pfet [sizer::kit::get $kit pfet]
    set unit [sizer::kit::get $kit unit]
    set l [dict get $choices mp_l]$unit
    set finger [dict get $choices mp_finger_w]$unit
    set w14 [format %.3f $m14_width]$unit
    if {$kit eq "sky130"} {
        set mp "W=$finger L=$l nf=1 mult=$fingers m=$fingers"
        set m14 "W=$w14 L=$l nf=1 mult=1 m=1"
    } else {
        set mp "w=$finger l=$l ng=1 m=$fingers"
        set m14 "w=$w14 l=$l ng=1 m=1"
    }
    set lines [list ".subckt ldo_pass_$kit vin gate vout" "XMP vout gate vin vin $pfet $mp"]
    set stack [expr {int([dict get $choices m14_stack])}]
    set previous vin
    for {set index 1} {$index <= $stack} {incr index} {
        set next [expr {$index == $stack ? "gate" : "mid14_$index"}]
        lappend lines "XM14_$index $next gate $previous vin $pfet $m14"
        set previous $next
    }
    lappend lines ".ends"
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts $fh [join $lines \n]
    close $fh
    return $path
}

# Mirror rows of the pair on every corner.
proc sizer::size::pair_rows {kit choices fingers m14_width work jobs} {
    set netlist [pair_netlist $kit $choices $fingers $m14_width [file join $work pair.spice]]
    set vout [sizer::kit::get $kit vout]
    set dirs {}
    set names [dict keys [sizer::kit::get $kit corners]]
    foreach name $names {
        set corner [dict merge [sizer::kit::corner $kit $name] [dict create name $name]]
        set dir [file join $work $name]
        file delete -force $dir
        sizer::spice::prepare $dir $kit [sizer::pass::mirror_deck $kit $corner $netlist $vout]
        lappend dirs $dir
    }
    set outputs [sizer::spice::run $dirs $jobs]
    set rows {}
    foreach name $names dir $dirs {
        lappend rows [sizer::pass::mirror_row $name [dict get $outputs $dir]]
    }
    return $rows
}

# The M14 width that puts the worst corner's I13 at 10 mA on the target. I13 is
# close to proportional to the width, so a few rescaling steps settle it.
proc sizer::size::m14_width {kit choices fingers work jobs} {
    set target [dict get $choices i13_target]
    set stack [dict get $choices m14_stack]
    set width [expr {$fingers * [dict get $choices mp_finger_w] * $stack / 1500.0}]   ;# a drawn K of 1,500 to start
    for {set step 0} {$step < 4} {incr step} {
        set rows [pair_rows $kit $choices $fingers $width $work $jobs]
        set worst [sizer::pass::worst $rows ratio_1 min]
        set width [expr {round(100 * $width * $target / [dict get $worst i13_1]) / 100.0}]
    }
    set rows [pair_rows $kit $choices $fingers $width $work $jobs]
    return [list $width $rows]
}

# NOISE
# Input-referred noise of one device, integrated from 100 Hz to 100 kHz, at tt. The
# gate is biased from the table for the current; a noiseless current-controlled
# source turns the drain current into the output voltage.
proc sizer::size::noise_deck {kit kind width l current} {
    set sign [expr {$kind eq "pfet" ? -1 : 1}]
    set vds [expr {$sign * [lindex [sizer::kit::get $kit vin] 0] / 2.0}]
    set point [sizer::table::lookup [sizer::table::get $kit tt $kind $l] id_w [expr {$current / $width}]]
    set vgs [expr {$sign * [dict get $point vgs]}]
    join [list "* noise of one $kind, $width x $l" [sizer::kit::models $kit tt] ".temp 27" \
        "vd d 0 $vds" "vg g 0 dc $vgs ac 1" "hout out 0 vd 1" \
        "xm d g 0 0 [sizer::kit::instance $kit $kind $width $l]" \
        ".control" "noise v(out) vg dec 20 100 100k" "setplot noise2" \
        "echo \"fig: noise = \$&inoise_total\"" ".endc" ".end"] \n
}

proc sizer::size::noise {kit kind width l current work jobs} {
    set dir [file join $work noise_${kind}_[format %.4g $width]]
    file delete -force $dir
    sizer::spice::prepare $dir $kit [noise_deck $kit $kind $width $l $current]\n
    set figures [sizer::spice::figures [dict get [sizer::spice::run [list $dir] $jobs] $dir] noise]
    dict get $figures noise
}

# DEVICES OF THE ERROR AMPLIFIER
# Each device is a number of units in parallel, times a number in series. A series
# stack is read from the table as one device of that many unit lengths.
proc sizer::size::shape {kind parallel series} {
    dict create kind $kind parallel $parallel series $series
}

proc sizer::size::device {kit corner choices shapes name current} {
    set shape [dict get $shapes $name]
    set width [expr {[dict get $shape parallel] * [dict get $choices unit_w]}]
    set length [expr {[dict get $shape series] * [dict get $choices unit_l]}]
    operating $kit $corner [dict get $shape kind] $length $width $current
}

proc sizer::size::area {choices shapes name} {
    set shape [dict get $shapes $name]
    expr {[dict get $shape parallel] * [dict get $shape series] * [dict get $choices unit_w] * [dict get $choices unit_l]}
}

# Units in parallel for a current at a gm/ID target, at the series length.
proc sizer::size::parallel_units {kit kind choices series current gmid} {
    set length [expr {$series * [dict get $choices unit_l]}]
    set point [sizer::table::lookup [sizer::table::get $kit tt $kind $length] gm_id $gmid]
    expr {max(1, int(round($current / ([dict get $point id_w] * [dict get $choices unit_w]))))}
}

# SIZING
# Returns a dict of sizes, predicted figures and budget verdicts for one kit.
proc sizer::size::run {kit jobs} {
    set choices [choices $kit]
    set work [file join $sizer::root build size $kit]
    file mkdir $work
    set w [dict get $choices unit_w]
    set l [dict get $choices unit_l]
    set vout [sizer::kit::get $kit vout]
    set limits [file join $sizer::root signoff [sizer::kit::get $kit limits].limits.toml]
    set iq_limit [sizer::limits::spec_value $limits quiescent_current max]
    set result [dict create kit $kit choices $choices checks {}]

    # unit transistor
    lassign [unit_check $kit $choices] gain kind key density
    dict set result unit [dict create w $w l $l least_gain $gain least_kind $kind least_at $key]
    check result intrinsic_gain [expr {$gain >= [dict get $choices min_intrinsic_gain]}] \
        [format "least gm/gds %.1f (%s at %s), at least %s" $gain $kind $key [dict get $choices min_intrinsic_gain]]

    # name, kind, current at tt, gm/ID target, units in series
    set pair_current [expr {[dict get $choices ib1] / 2.0}]
    set source_current [expr {$pair_current + [dict get $choices branch]}]
    set branch [dict get $choices branch]
    set ib2 [dict get $choices ib2]
    set load [dict get $choices load_series]
    set pair [dict get $choices pair_series]
    set plan [list \
        M1 nfet $pair_current gmid_pair $pair   M2 nfet $pair_current gmid_pair $pair \
        MT nfet [dict get $choices ib1] gmid_source $load \
        M3 pfet $source_current gmid_source $load  M4 pfet $source_current gmid_source $load \
        M5 pfet $branch gmid_cascode 1         M6 pfet $branch gmid_cascode 1 \
        M7 nfet $branch gmid_cascode 1         M8 nfet $branch gmid_cascode 1 \
        M9 nfet $branch gmid_source $load      M10 nfet $branch gmid_source $load \
        M11 nfet [expr {$ib2 / 2.0}] gmid_stage2 [dict get $choices m11_series]  M12 nfet $ib2 gmid_stage2 1 \
        MB2 pfet $ib2 gmid_source $load \
        MB1 nfet [dict get $choices bias_core] gmid_source $load \
        MB3 pfet [dict get $choices bias_core] gmid_source $load]
    set shapes [dict create]
    set currents [dict create]
    foreach {name kind current key series} $plan {
        dict set shapes $name [shape $kind [parallel_units $kit $kind $choices $series $current \
            [dict get $choices $key]] $series]
        dict set currents $name $current
    }

    # input pair: the larger of the gm/ID, offset and noise needs
    set need [dict get $shapes M1 parallel]
    for {set count $need} {$count < 400} {incr count} {
        if {[sizer::mismatch::sigma $kit nfet [expr {$count * $pair * $w * $l}]] * 1e-3 <= [dict get $choices offset_pair]} break
    }
    set offset_count $count
    set pair_count [expr {max($need, $offset_count)}]
    for {set step 0} {$step < 200} {incr step} {
        set pair_noise [expr {sqrt(2) * [noise $kit nfet [expr {$pair_count * $w}] [expr {$pair * $l}] $pair_current $work $jobs]}]
        if {$pair_noise <= [dict get $choices noise_pair]} break
        incr pair_count [expr {max(1, $pair_count / 8)}]
    }
    dict set shapes M1 parallel $pair_count
    dict set shapes M2 parallel $pair_count
    dict set result pair_needs [dict create gmid $need offset $offset_count noise $pair_count]

    # pass device and the M14 stack
    set pass [pass_width $kit $choices 10e-3]
    dict set result pass $pass
    lassign [m14_width $kit $choices [dict get $pass fingers] [file join $work pair] $jobs] m14 rows
    set stack [dict get $choices m14_stack]
    dict set result m14_width $m14
    dict set result k [expr {[dict get $pass width] * $stack / $m14}]
    dict set result rows $rows
    set worst [sizer::pass::worst $rows ratio_1 min]
    dict set result worst $worst
    check result i13_budget [at_most [dict get $worst i13_1] [dict get $choices i13_budget]] \
        [format "I13 at 10 mA %.2f uA at %s, at most %.2f uA" [expr {[dict get $worst i13_1] * 1e6}] \
            [dict get $worst corner] [expr {[dict get $choices i13_budget] * 1e6}]]

    # stage 3: largest sink current from the M12 and M13 mirror
    set ss_cold [lindex $rows [lsearch -index 1 $rows ss_cold]]
    set sink [expr {[dict get $choices sink_margin] * [dict get $ss_cold i13_1]}]
    set n12 [dict get $shapes M12 parallel]
    dict set shapes M13 [shape nfet [expr {max(1, int(round($sink / $ib2 * $n12)))}] 1]
    set sink_max [expr {$ib2 * [dict get $shapes M13 parallel] / double($n12)}]
    dict set result sink_max $sink_max
    foreach row $rows {
        check result sink_[dict get $row corner] [expr {[dict get $row i13_1] < $sink_max}] \
            [format "I13 at 10 mA %.2f uA below the largest sink %.2f uA" \
                [expr {[dict get $row i13_1] * 1e6}] [expr {$sink_max * 1e6}]]
    }
    dict set result shapes $shapes

    # operating points at tt
    set op [dict create]
    foreach name {M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 MB2} {
        dict set op $name [device $kit tt $choices $shapes $name [dict get $currents $name]]
    }

    # stage gains at tt and 10 mA
    set tt [lindex $rows [lsearch -index 1 $rows tt]]
    set i12 [expr {[dict get $tt i13_1] * $n12 / double([dict get $shapes M13 parallel])}]
    set m11 [device $kit tt $choices $shapes M11 [expr {$ib2 - $i12}]]
    set m12 [device $kit tt $choices $shapes M12 $i12]
    set m13 [device $kit tt $choices $shapes M13 [dict get $tt i13_1]]
    set first [sizer::eq::folded_cascode_gain [dict get $op M1 gm] [expr {1 / [dict get $op M2 gds]}] \
        [expr {1 / [dict get $op M4 gds]}] [dict get $op M6 gm] [expr {1 / [dict get $op M6 gds]}] \
        [dict get $op M8 gm] [expr {1 / [dict get $op M8 gds]}] [expr {1 / [dict get $op M10 gds]}]]
    set cout [expr {[dict get $m12 cgg] + [dict get $m13 cgg]}]
    lassign [sizer::eq::wideband_stage [dict get $m11 gm] [dict get $m12 gm] \
        [expr {[dict get $m11 gds] + [dict get $op MB2 gds]}] $cout] second second_pole
    set subtractor [sizer::eq::subtractor_gain [expr {1 / [dict get $m13 gds]}] [dict get $tt g14_1]]
    dict set result gains [dict create stage1 $first stage2 $second stage2_pole $second_pole \
        subtractor $subtractor]

    # gate pole at 0.5 mA, least over the corners
    set poles {}
    foreach row $rows {
        lappend poles [list [dict get $row corner] [sizer::eq::pole [dict get $row g14_0] [dict get $row cgg_0]]]
    }
    dict set result gate_pole [least $poles 1]

    # headroom at the lowest input, ss_cold and ff_hot
    foreach corner {ss_cold ff_hot} {
        headroom result $kit $corner $choices $shapes $currents $rows $vout
    }

    # offset
    set gm1 [dict get $op M1 gm]
    set pair_sigma [expr {[sizer::mismatch::sigma $kit nfet [area $choices $shapes M1]] * 1e-3}]
    set loads 0.0
    foreach {name kind} {M3 pfet M9 nfet} {
        set sigma [expr {[sizer::mismatch::sigma $kit $kind [area $choices $shapes $name]] * 1e-3}]
        set loads [expr {$loads + ($sigma * [dict get $op $name gm] / $gm1) ** 2}]
    }
    set loads [expr {sqrt($loads)}]
    set total [expr {sqrt($pair_sigma ** 2 + $loads ** 2)}]
    dict set result offset [dict create pair $pair_sigma loads $loads sigma $total \
        bound [expr {[dict get $choices offset_systematic] + 3 * $total}]]
    check result offset_pair [at_most $pair_sigma [dict get $choices offset_pair]] \
        [format "pair sigma %.3f mV, at most %.3f mV" [expr {$pair_sigma * 1e3}] [expr {[dict get $choices offset_pair] * 1e3}]]
    check result offset_loads [at_most $loads [dict get $choices offset_loads]] \
        [format "load sigma %.3f mV, at most %.3f mV" [expr {$loads * 1e3}] [expr {[dict get $choices offset_loads] * 1e3}]]
    check result offset_sigma [at_most $total [dict get $choices offset_sigma]] \
        [format "sigma %.3f mV, at most %.3f mV" [expr {$total * 1e3}] [expr {[dict get $choices offset_sigma] * 1e3}]]
    set bound [dict get $result offset bound]
    check result offset_budget [at_most $bound [dict get $choices offset_budget]] \
        [format "systematic plus 3 sigma %.2f mV, at most %.2f mV" [expr {$bound * 1e3}] \
            [expr {[dict get $choices offset_budget] * 1e3}]]

    # noise of the loads referred to the input
    set load_noise 0.0
    foreach {name kind} {M3 pfet M9 nfet} {
        set shape [dict get $shapes $name]
        set device [noise $kit $kind [expr {[dict get $shape parallel] * $w}] \
            [expr {[dict get $shape series] * $l}] [dict get $currents $name] $work $jobs]
        set load_noise [expr {$load_noise + 2 * ($device * [dict get $op $name gm] / $gm1) ** 2}]
    }
    set load_noise [expr {sqrt($load_noise)}]
    dict set result noise [dict create pair $pair_noise loads $load_noise]
    check result noise_pair [at_most $pair_noise [dict get $choices noise_pair]] \
        [format "pair %.1f uV, at most %.1f uV" [expr {$pair_noise * 1e6}] [expr {[dict get $choices noise_pair] * 1e6}]]
    check result noise_loads [at_most $load_noise [dict get $choices noise_loads]] \
        [format "loads %.1f uV, at most %.1f uV" [expr {$load_noise * 1e6}] [expr {[dict get $choices noise_loads] * 1e6}]]

    # quiescent current on every corner at both loads
    set iq {}
    foreach row $rows {
        set corner [dict get $row corner]
        foreach index {0 1} load {0.5e-3 10e-3} {
            lappend iq [list $corner $load [expr {[rest_current $choices $corner] + [dict get $row i13_$index]}]]
        }
    }
    dict set result iq $iq
    set highest [greatest $iq 2]
    check result quiescent_current [iq_ok [lindex $highest 2] $iq_limit] \
        [format "%.2f uA at %s and %g mA, at most %g uA" [expr {[lindex $highest 2] * 1e6}] \
            [lindex $highest 0] [expr {[lindex $highest 1] * 1e3}] [expr {$iq_limit}]]
    return $result
}

proc sizer::size::iq_ok {iq limit_ua} {
    at_most [expr {$iq * 1e6}] $limit_ua
}

proc sizer::size::check {resultVar name ok text} {
    upvar 1 $resultVar result
    dict lappend result checks [list $name [expr {$ok ? "met" : "NOT MET"}] $text]
}

# TAIL NODE
# The input pair's source with its body at ground, from an operating point of one
# side: the tables hold VSB = 0 only, which would put the tail high by the body effect.
proc sizer::size::tail_voltage {kit corner choices shapes current vref work} {
    set facts [sizer::kit::corner $kit $corner]
    set shape [dict get $shapes M1]
    set width [expr {[dict get $shape parallel] * [dict get $choices unit_w]}]
    set length [expr {[dict get $shape series] * [dict get $choices unit_l]}]
    set dir [file join $work tail_$corner]
    file delete -force $dir
    sizer::spice::prepare $dir $kit [join [list "* tail node, $corner" \
        [sizer::kit::models $kit [dict get $facts process]] ".temp [dict get $facts temp]" \
        "vd d 0 [dict get $facts vdd]" "vg g 0 $vref" "itail tail 0 $current" \
        "xm d g tail 0 [sizer::kit::instance $kit nfet $width $length]" \
        ".control" "op" "echo \"fig: tail = \$&v(tail)\"" ".endc" ".end"] \n]\n
    dict get [sizer::spice::figures [dict get [sizer::spice::run [list $dir]] $dir] tail "tail run $corner"] tail
}

# HEADROOM
# Node voltages at the lowest input from the tables at VSB = 0, with the tail node
# from its own operating point. The bias block is taken to
# place the folding node and the mirror drains exactly one margin above their least
# value, so M3 and M9 sit on the margin and the stages above them get the rest.
proc sizer::size::headroom {resultVar kit corner choices shapes currents rows vout} {
    upvar 1 $resultVar result
    set m [dict get $choices headroom_margin]
    set vin [dict get [sizer::kit::corner $kit $corner] vdd]
    set ib2 [dict get $choices ib2]
    foreach name {M1 MT M3 M5 M7 M9 MB2} {
        set op($name) [device $kit $corner $choices $shapes $name [dict get $currents $name]]
    }

    set tail [tail_voltage $kit $corner $choices $shapes [dict get $currents M1] $vout \
        [file join $sizer::root build size $kit]]
    set fold [expr {$vin - [dict get $op(M3) vdsat] - $m}]
    set drain10 [expr {[dict get $op(M9) vdsat] + $m}]
    set entries [list \
        MT $tail [dict get $op(MT) vdsat] \
        M1 [expr {$fold - $tail}] [dict get $op(M1) vdsat] \
        M7 [expr {[dict get $op(M9) vgs] - $drain10}] [dict get $op(M7) vdsat]]

    set row [lindex $rows [lsearch -index 1 $rows $corner]]
    set n12 [dict get $shapes M12 parallel]
    set n13 [dict get $shapes M13 parallel]
    foreach index {0 1} load {0.5 10} {
        set i13 [dict get $row i13_$index]
        set i12 [expr {$i13 * $n12 / double($n13)}]
        set i11 [expr {$ib2 - $i12}]
        if {$i11 <= 0} {
            check result headroom_${corner}_M11_${load}mA 0 "M11 carries no current"
            continue
        }
        set m11 [device $kit $corner $choices $shapes M11 $i11]
        set m12 [device $kit $corner $choices $shapes M12 $i12]
        set m13 [device $kit $corner $choices $shapes M13 $i13]
        set x1 [dict get $m11 vgs]
        set out2 [dict get $m12 vgs]
        set gate [expr {$vin - [dict get $row vsg_$index]}]
        lappend entries \
            M5_${load}mA [expr {$fold - $x1}] [dict get $op(M5) vdsat] \
            M8_${load}mA [expr {$x1 - $drain10}] [dict get $op(M7) vdsat] \
            M11_${load}mA $out2 [dict get $m11 vdsat] \
            MB2_${load}mA [expr {$vin - $out2}] [dict get $op(MB2) vdsat] \
            M13_${load}mA $gate [dict get $m13 vdsat]
    }
    set spares {}
    foreach {name vds vdsat} $entries {
        check result headroom_${corner}_$name [headroom_ok $vds $vdsat $m] \
            [format "VDS %.3f V, VDSsat %.3f V plus %.3f V" $vds $vdsat $m]
        lappend spares [list $name [expr {$vds - $vdsat - $m}]]
    }
    dict set result headroom $corner [least $spares 1]
}

# REPORT
proc sizer::size::report {result} {
    set kit [dict get $result kit]
    set choices [dict get $result choices]
    set unit [dict get $result unit]
    set pass [dict get $result pass]
    set lines [list "SIZES AND PREDICTED FIGURES, $kit"]
    lappend lines [format "unit transistor: W %.2f um, L %.2f um" [dict get $unit w] [dict get $unit l]]
    lappend lines "devices (units in parallel x in series):"
    dict for {name shape} [dict get $result shapes] {
        lappend lines [format "  %-4s %-4s %3d x %d" $name [dict get $shape kind] \
            [dict get $shape parallel] [dict get $shape series]]
    }
    set needs [dict get $result pair_needs]
    lappend lines [format "input pair needs: %d units for gm/ID, %d for offset, %d for noise" \
        [dict get $needs gmid] [dict get $needs offset] [dict get $needs noise]]
    foreach entry [dict get $pass widths] {
        lassign $entry corner width vgs
        lappend lines [format "MP edge of saturation at %s: %.0f um at VSG %.3f V" $corner $width $vgs]
    }
    lappend lines [format "MP: %d fingers of %.2f um, %.0f um" [dict get $pass fingers] \
        [dict get $choices mp_finger_w] [dict get $pass width]]
    lappend lines [format "M14: %d in series of %.2f um, drawn K %.0f" [dict get $choices m14_stack] \
        [dict get $result m14_width] [dict get $result k]]
    lappend lines [format "largest stage-3 sink: %.2f uA" [expr {[dict get $result sink_max] * 1e6}]]
    lappend lines "corner   ratio@0.5mA ratio@10mA  I13@0.5mA(uA) I13@10mA(uA) VSG@10mA(V) VDSsat@10mA(V)"
    foreach row [dict get $result rows] {
        lappend lines [format "%-8s %11.0f %10.0f %14.3f %12.2f %11.3f %14.3f" [dict get $row corner] \
            [dict get $row ratio_0] [dict get $row ratio_1] [expr {[dict get $row i13_0] * 1e6}] \
            [expr {[dict get $row i13_1] * 1e6}] [dict get $row vsg_1] [dict get $row vdsat_1]]
    }
    lappend lines "quiescent current (uA):"
    foreach entry [dict get $result iq] {
        lassign $entry corner load iq
        lappend lines [format "  %-8s %5.1f mA %6.2f" $corner [expr {$load * 1e3}] [expr {$iq * 1e6}]]
    }
    set gains [dict get $result gains]
    lappend lines [format "stage gains at tt, 10 mA: stage 1 %.0f, stage 2 %.2f (pole %.3g Hz), subtractor %.5f" \
        [dict get $gains stage1] [dict get $gains stage2] [dict get $gains stage2_pole] [dict get $gains subtractor]]
    lassign [dict get $result gate_pole] corner pole
    lappend lines [format "gate pole at 0.5 mA: least %.3g Hz at %s" $pole $corner]
    set offset [dict get $result offset]
    lappend lines [format "offset sigma: pair %.3f mV, loads %.3f mV, total %.3f mV; systematic plus 3 sigma %.2f mV" \
        [expr {[dict get $offset pair] * 1e3}] [expr {[dict get $offset loads] * 1e3}] \
        [expr {[dict get $offset sigma] * 1e3}] [expr {[dict get $offset bound] * 1e3}]]
    set noise [dict get $result noise]
    lappend lines [format "input-referred noise, 100 Hz to 100 kHz: pair %.1f uV, loads %.1f uV" \
        [expr {[dict get $noise pair] * 1e6}] [expr {[dict get $noise loads] * 1e6}]]
    dict for {corner entry} [dict get $result headroom] {
        lappend lines [format "least headroom spare at %s: %.3f V (%s)" $corner [lindex $entry 1] [lindex $entry 0]]
    }
    lappend lines "budgets:"
    foreach check [dict get $result checks] {
        lassign $check name verdict text
        lappend lines [format "  %-28s %-8s %s" $name $verdict $text]
    }
    join $lines \n
}

proc sizer::size::unmet {result} {
    set names {}
    foreach check [dict get $result checks] {
        if {[lindex $check 1] ne "met"} { lappend names [lindex $check 0] }
    }
    return $names
}

# Budgets known to stay unmet: one name a line, each with its reason after it.
proc sizer::size::known_misses {path} {
    if {![file readable $path]} {
        error "list of known misses not found: $path"
    }
    set fh [open $path]
    set names {}
    set number 0
    foreach line [split [read $fh] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        if {![regexp {^([A-Za-z0-9_.]+)\s+\S} $line -> name]} {
            close $fh
            error "$path:$number: a known miss needs a name and a reason: $line"
        }
        lappend names $name
    }
    close $fh
    return $names
}
