namespace eval sizer::size {
    variable required {
        mp_l mp_finger_w m14_stack unit_w unit_l pair_series load_series m11_series min_intrinsic_gain
        ib1 branch ib2 bias_core bias_legs bias_reference
        gmid_pair gmid_source gmid_cascode gmid_stage2
        m12_series i13_samples
        headroom_margin i13_target i13_budget
        offset_budget offset_systematic offset_sigma offset_pair offset_loads noise_pair noise_loads
        cc_unit_w cc_unit_l cm_unit_w cm_unit_l cc_least cc_most cm_least cm_most cm_step ratio_candidates
        stability_margin clearance_margin psr_margin
        m14a_most helper_reserve helper_ratio helper_cm helper_cc
    }
    variable nets {m15_gate {nbias vss none}}
}

# CHOICES
# design/KIT.tcl is read in a safe interpreter, so it can only set values.
proc sizer::size::choices {kit {path ""}} {
    variable required
    variable nets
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
    dict for {key allowed} $nets {
        if {![dict exists $choices $key] || [dict get $choices $key] ni $allowed} {
            error "choices file $path: $key must be one of [join $allowed {, }]"
        }
    }
    return $choices
}

# Choices changed for a study, as name=value pairs. Only a known choice can change,
# and only to a number.
proc sizer::size::change {choices changes} {
    variable required
    foreach change $changes {
        if {![regexp {^([a-z0-9_]+)=(.+)$} $change -> key value]} {
            error "a change is name=value: $change"
        }
        if {$key ni $required} {
            error "no choice named $key"
        }
        if {![string is double -strict $value]} {
            error "$key is not a number: $value"
        }
        dict set choices $key $value
    }
    return $choices
}

# DEVICES FROM THE TABLES
# Tables are read once a run, since the stage-3 search looks devices up thousands of times.
proc sizer::size::table {kit corner kind l} {
    variable tables
    set key [list $kit $corner $kind $l]
    if {![info exists tables] || ![dict exists $tables $key]} {
        dict set tables $key [sizer::table::get $kit $corner $kind $l]
    }
    dict get $tables $key
}

# A device of the given width and length carrying $current, read from its table.
proc sizer::size::operating {kit corner kind l width current} {
    set table [table $kit $corner $kind $l]
    set point [sizer::table::lookup $table id_w [expr {$current / $width}]]
    scale_point $kind $width $current $point
}

# The same device at its own VDS, read from the table swept in VDS.
proc sizer::size::operating_at {kit corner kind l width current vds} {
    set table [drain_table $kit $corner $kind $l]
    set point [sizer::table::lookup_vds $table $vds id_w [expr {$current / $width}]]
    set device [scale_point $kind $width $current $point]
    dict set device vds $vds
    return $device
}

proc sizer::size::drain_table {kit corner kind l} {
    variable drain_tables
    set key [list $kit $corner $kind $l]
    if {![info exists drain_tables] || ![dict exists $drain_tables $key]} {
        dict set drain_tables $key [sizer::table::get $kit $corner $kind $l vds]
    }
    dict get $drain_tables $key
}

# A table point scaled to one device's width and current.
proc sizer::size::scale_point {kind width current point} {
    set gm [expr {[dict get $point gm_id] * $current}]
    dict create kind $kind current $current width $width vgs [dict get $point vgs] \
        gm_id [dict get $point gm_id] gm $gm gds [expr {$gm / [dict get $point gm_gds]}] \
        vdsat [dict get $point vdsat] cgg [expr {[dict get $point cgg_w] * $width}]
}

# UNIT TRANSISTOR
# The intrinsic gain of both kinds at the unit L and each gm/ID target.
proc sizer::size::unit_check {kit choices} {
    set l [dict get $choices unit_l]
    set entries {}
    foreach kind {nfet pfet} {
        set table [table $kit tt $kind $l]
        foreach key {gmid_pair gmid_source gmid_cascode gmid_stage2} {
            set point [sizer::table::lookup $table gm_id [dict get $choices $key]]
            lappend entries [list [dict get $point gm_gds] $kind $key [dict get $point id_w]]
        }
    }
    least $entries 0
}

# EDGE OF SATURATION FROM THE VDS TABLE
# MP at VSD = 0.2 V: the width for a current where the model's VDSsat reaches 0.2 V.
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
    set fingers [fingers [lindex $widest 1] $finger]
    dict create widths $widths corner [lindex $widest 0] need [lindex $widest 1] fingers $fingers \
        width [expr {$fingers * $finger}]
}

# Fingers that reach a width, rounded up; a need that rounding left a hair over a
# whole count takes that count.
proc sizer::size::fingers {need finger} {
    expr {int(ceil($need / $finger - 1e-9))}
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

proc sizer::size::at_least {value limit} {
    expr {$value >= $limit - 1e-15}
}

# The M14 width that puts the worst corner's I13 at the heavy load on the target.
# I13 is close to proportional to the width, so a few rescaling steps settle it.
proc sizer::size::m14_width {kit choices fingers stack work jobs} {
    set target [dict get $choices i13_target]
    set width [expr {$fingers * [dict get $choices mp_finger_w] * $stack / 1500.0}]   ;# a drawn K of 1,500 to start
    for {set step 0} {$step < 4} {incr step} {
        set rows [sizer::decks::pair_rows $kit $choices $fingers $width $stack $work $jobs]
        set worst [i13_worst $rows]
        set width [expr {round(100 * $width * $target / [dict get $worst i13_1]) / 100.0}]
    }
    set rows [sizer::decks::pair_rows $kit $choices $fingers $width $stack $work $jobs]
    return [list $width $rows]
}

# MILLER CAPACITORS
# One unit of the kit's MIM for Cc or Cm (which cc or cm), at the nominal area and
# fringe capacitance.
proc sizer::size::mim_unit {kit choices which} {
    lassign [sizer::kit::get $kit mim] area fringe
    set w [dict get $choices ${which}_unit_w]
    set l [dict get $choices ${which}_unit_l]
    expr {$area * $w * $l + 2 * $fringe * ($w + $l)}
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

proc sizer::size::device_at {kit corner choices shapes name current vds} {
    set shape [dict get $shapes $name]
    set width [expr {[dict get $shape parallel] * [dict get $choices unit_w]}]
    set length [expr {[dict get $shape series] * [dict get $choices unit_l]}]
    operating_at $kit $corner [dict get $shape kind] $length $width $current $vds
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

# PICKS OF THE FLOW
# The lowest effective ratio at the heavy load draws the most I13.
proc sizer::size::i13_worst {rows} {
    sizer::pass::worst $rows ratio_1 min
}

# The least gate pole at the light load, as corner and frequency.
proc sizer::size::gate_pole {rows} {
    set row [sizer::pass::worst $rows pole_0 min]
    list [dict get $row corner] [dict get $row pole_0]
}

# The budget point with the highest quiescent current at either load.
proc sizer::size::iq_worst {points loads} {
    set entries {}
    foreach point $points {
        foreach index {0 1} load $loads {
            lappend entries [list [dict get $point corner] [dict get $point bias] $load \
                [lindex [dict get $point iq] $index]]
        }
    }
    greatest $entries 3
}

# OFFSET AND NOISE REFERRED TO THE INPUT
# Each load's own figure, times its gm over gm1, adds in power to the pair's.
# Loads are given as a list of figure and gm.
proc sizer::size::referred {gm1 loads {sides 1}} {
    set sum 0.0
    foreach {figure gm} $loads {
        set sum [expr {$sum + $sides * ($figure * $gm / $gm1) ** 2}]
    }
    expr {sqrt($sum)}
}

# DC PSR
# Eq. (4) to (6) with an ideal current load and no divider, so R_OUT is roP. The
# error amplifier's gain is taken from vref to the MP gate, which is negative here:
# stage 1 does not invert from vfb to x1, and stages 2 and 3 both invert.
proc sizer::size::dc_psr {gmp gdsp beta amplifier subtractor} {
    set rop [expr {1.0 / $gdsp}]
    set rout [sizer::eq::parallel $rop]
    lassign [sizer::eq::pass_gains $gmp $rop $rout] apdd ap
    set aea [expr {-abs($amplifier)}]
    set psr [sizer::eq::psr_dc $gmp $rop $rout $beta $aea $subtractor]
    dict create apdd $apdd ap $ap aea $aea psr $psr psr_db [expr {20 * log10(abs($psr))}]
}

# SIZING
# Returns a dict of sizes, predicted figures and budget verdicts for one kit. Each
# step reads what the steps before it left in the result and adds its own.
proc sizer::size::run {kit jobs {changes {}} {work ""}} {
    set choices [change [choices $kit] $changes]
    if {$work eq ""} {
        set work [file join $sizer::root build size $kit]
    }
    file mkdir $work
    set result [dict create kit $kit choices $choices loads [sizer::limits::kit_loads $kit] checks {} \
        work $work jobs $jobs vout [sizer::kit::get $kit vout]]
    foreach step {output_voltage unit_transistor device_plan current_sources bias_block input_pair
            pass_device helper compensation quiescent_current stage_gains corners headroom_checks offset noise} {
        step_$step result
    }
    foreach key {work jobs currents op pair_current pair_noise} {
        dict unset result $key
    }
    return $result
}

# Output voltage, eq. (1) at unity feedback.
proc sizer::size::step_output_voltage {resultVar} {
    upvar 1 $resultVar result
    set kit [dict get $result kit]
    set vref [dict get [sizer::limits::kit_corner $kit tt] params vref]
    set beta 1.0
    set predicted [sizer::eq::output_voltage $vref $beta]
    set vout [dict get $result vout]
    dict set result vout $predicted
    check result output_voltage [expr {abs($predicted - $vout) < 1e-9}] \
        [format "eq. (1) gives %.3f V from %.3f V at beta %g, the kit's output is %.3f V" $predicted $vref $beta $vout]
}

proc sizer::size::step_unit_transistor {resultVar} {
    upvar 1 $resultVar result
    set choices [dict get $result choices]
    lassign [unit_check [dict get $result kit] $choices] gain kind key density
    dict set result unit [dict create w [dict get $choices unit_w] l [dict get $choices unit_l] \
        least_gain $gain least_kind $kind least_at $key]
    check result intrinsic_gain [at_least $gain [dict get $choices min_intrinsic_gain]] \
        [format "least gm/gds %.1f (%s at %s), at least %s" $gain $kind $key [dict get $choices min_intrinsic_gain]]
}

# Every device of the amplifier: name, kind, current at tt, gm/ID target, units in series.
proc sizer::size::step_device_plan {resultVar} {
    upvar 1 $resultVar result
    set kit [dict get $result kit]
    set choices [dict get $result choices]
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
        M11 nfet [expr {$ib2 / 2.0}] gmid_stage2 [dict get $choices m11_series] \
        MB2 pfet $ib2 gmid_source $load]
    if {[dict get $choices m15_gate] ne "none"} {
        lappend plan M15 pfet [expr {$ib2 / 2.0}] gmid_stage2 1
    }
    set shapes [dict create]
    set currents [dict create]
    foreach {name kind current key series} $plan {
        dict set shapes $name [shape $kind [parallel_units $kit $kind $choices $series $current \
            [dict get $choices $key]] $series]
        dict set currents $name $current
    }
    dict set result shapes $shapes
    dict set result currents $currents
    dict set result pair_current $pair_current
}

# Current sources: mirrors of one unit of the bias block (MBP2 and MBN4), so their
# counts are whole multiples of the reference current.
proc sizer::size::step_current_sources {resultVar} {
    upvar 1 $resultVar result
    set choices [dict get $result choices]
    set load [dict get $choices load_series]
    set reference [dict get $choices bias_reference]
    foreach name {MBP2 MBN4} {
        if {![dict exists $choices ${name}_series] || [dict get $choices ${name}_series] != $load} {
            error "$name must be one unit of load_series ($load) in series to mirror the current sources"
        }
    }
    set source_current [dict get $result currents M3]
    foreach {name current} [list MT [dict get $choices ib1] M3 $source_current M4 $source_current MB2 [dict get $choices ib2]] {
        set units [expr {max(1, int(round($current / $reference)))}]
        dict set result shapes $name parallel $units
        dict set result currents $name [expr {$units * $reference}]
        check result mirror_$name [expr {abs($units * $reference - $current) <= 0.02 * $current}] \
            [format "%d units of %.3g A give %.3g A for %.3g A" $units $reference [expr {$units * $reference}] $current]
    }
}

# Bias block: MBR's length for the reference at tt, then every corner.
proc sizer::size::step_bias_block {resultVar} {
    upvar 1 $resultVar result
    set kit [dict get $result kit]
    set choices [dict get $result choices]
    set work [file join [dict get $result work] bias]
    set mbr [sizer::bias::search $kit $choices $work [dict get $result jobs]]
    set bias [sizer::bias::corners $kit $choices $mbr $work [dict get $result jobs]]
    dict set result bias [dict create series $mbr corners $bias]
    dict for {corner entry} $bias {
        check result bias_startup_$corner [sizer::bias::started $entry [dict get $choices bias_reference]] \
            [format "unit current at 100 us %.4f of its DC value, start-up devices %.3g A" \
                [dict get $entry started] [dict get $entry startup]]
    }
}

# Input pair: the larger of the gm/ID, offset and noise needs.
proc sizer::size::step_input_pair {resultVar} {
    upvar 1 $resultVar result
    set kit [dict get $result kit]
    set choices [dict get $result choices]
    set w [dict get $choices unit_w]
    set l [dict get $choices unit_l]
    set pair [dict get $choices pair_series]
    set need [dict get $result shapes M1 parallel]
    for {set count $need} {$count < 400} {incr count} {
        if {[sizer::mismatch::sigma $kit nfet [expr {$count * $pair * $w * $l}]] * 1e-3 <= [dict get $choices offset_pair]} break
    }
    set offset_count $count
    set pair_count [expr {max($need, $offset_count)}]
    for {set step 0} {$step < 200} {incr step} {
        set pair_noise [expr {sqrt(2) * [sizer::decks::noise $kit nfet [expr {$pair_count * $w}] [expr {$pair * $l}] \
            [dict get $result pair_current] [dict get $result work] [dict get $result jobs]]}]
        if {$pair_noise <= [dict get $choices noise_pair]} break
        incr pair_count [expr {max(1, $pair_count / 8)}]
    }
    dict set result shapes M1 parallel $pair_count
    dict set result shapes M2 parallel $pair_count
    dict set result pair_needs [dict create gmid $need offset $offset_count noise $pair_count]
    dict set result pair_noise $pair_noise
}

# Pass device, the M14 stack and the spread of I13.
proc sizer::size::step_pass_device {resultVar} {
    upvar 1 $resultVar result
    set kit [dict get $result kit]
    set choices [dict get $result choices]
    set work [dict get $result work]
    set jobs [dict get $result jobs]
    set pass [pass_width $kit $choices [lindex [dict get $result loads] end]]
    dict set result pass $pass
    set stack [expr {int([dict get $choices m14_stack])}]
    lassign [m14_width $kit $choices [dict get $pass fingers] $stack [file join $work pair] $jobs] m14 rows
    dict set result m14_stack $stack
    dict set result m14_width $m14
    dict set result k [expr {[dict get $pass width] * $stack / $m14}]
    dict set result rows $rows
    set spread [i13_spread $kit $choices [dict get $pass fingers] $m14 $stack $rows \
        [expr {int([dict get $choices i13_samples])}] [file join $work spread] $jobs]
    dict set spread bias [dict get $result bias corners]
    dict set result spread $spread
    set worst [i13_worst $rows]
    dict set result worst $worst
    set high [expr {[dict get $worst i13_1] * (1 + 3 * [dict get $spread relative_1])}]
    check result i13_budget [at_most $high [dict get $choices i13_budget]] \
        [format "I13 at %s mA %.2f uA at %s and +3 sigma, at most %.2f uA" \
            [sizer::pass::milliamps [lindex [dict get $result loads] end]] \
            [expr {$high * 1e6}] [dict get $worst corner] [expr {[dict get $choices i13_budget] * 1e6}]]
}

# The screen's candidates in the order run: copies, units, and the least margin and
# clearance with their places, or the count of runs without a figure.
proc sizer::size::helper_lines {records} {
    set groups [dict create]
    foreach record $records {
        dict lappend groups [list [dict get $record copies] [dict get $record units]] $record
    }
    set lines {}
    dict for {key group} $groups {
        set judgement [sizer::stability::judge $group {pm 0 clearance 0 psr 0}]
        if {[dict get $judgement failed] || [dict get $judgement least_pm] eq ""} {
            lappend lines {*}$key "[dict get $judgement failed] runs without a figure" ""
            continue
        }
        lappend lines {*}$key [format "%.1f deg at %s" {*}[dict get $judgement least_pm]] \
            [format "%.1f deg at %s" {*}[dict get $judgement least_clearance]]
    }
    return $lines
}

# Helper diode: M14A, copies of the M14 stack beside it, fed from vin through M14C,
# a pbias-gated stack of units. M14C's units come from the quiescent budget at the
# heavy load, the copies from a short screen at the worst light-load points
# (sizer::stability::helper_screen). The mirror rows are then run again with the
# helper, and every later step reads them: I13 is the current that M13 sinks, M14's
# and the helper's together, and g14 the conductance of both at the gate.
proc sizer::size::step_helper {resultVar} {
    upvar 1 $resultVar result
    set kit [dict get $result kit]
    set choices [dict get $result choices]
    set work [dict get $result work]
    set jobs [dict get $result jobs]
    set bias [dict get $result bias corners]
    set limit [expr {[sizer::limits::spec_value [sizer::limits::path $kit] quiescent_current max] * 1e-6}]
    set budget [helper_units $choices [dict get $result rows] [dict get $result spread] $bias $limit]
    check result helper_budget [expr {[dict get $budget units] >= 1}] \
        [format "%d units of M14C from %.2f uA spare at %s and the heavy load, %.3f uA a unit" \
            [dict get $budget units] [expr {[dict get $budget spare] * 1e6}] [dict get $budget corner] \
            [expr {[dict get $budget unit] * 1e6}]]
    set screen [sizer::stability::helper_screen $kit $result [expr {max(1, [dict get $budget units])}] \
        [file join $work helper] $jobs]
    set copies [dict get $screen copies]
    set units [dict get $screen units]
    dict set result m14a_copies $copies
    dict set result shapes M14C [shape pfet $units [dict get $choices load_series]]
    dict set result helper [dict merge $screen [dict create budget $budget]]
    dict set result rows [sizer::decks::pair_rows $kit $choices [dict get $result pass fingers] \
        [dict get $result m14_width] [dict get $result m14_stack] [file join $work helper pair] $jobs \
        [list $copies $units] $bias]
}

# M14C's units from the quiescent budget: at each corner the heavy load's quiescent
# current with I13 at +3 sigma (the bias block, stage 1, stage 2 and I13) is taken
# from the limit, less helper_reserve, and divided by the current of one unit, the
# bias run's pfet unit there. The least over the corners is taken; returns units,
# corner, spare and unit.
proc sizer::size::helper_units {choices rows spread bias limit} {
    set pick ""
    foreach row $rows {
        set corner [dict get $row corner]
        if {![dict exists $bias $corner unit_p] || ![dict exists $bias $corner factor]} {
            error "no bias run at $corner for the helper's budget"
        }
        set unit [dict get $bias $corner unit_p]
        set iq [expr {[rest_current $choices [dict get $bias $corner factor] [block_current $spread $corner]] \
            + [dict get $row i13_1] * (1 + 3 * [dict get $spread relative_1])}]
        set spare [expr {$limit - [dict get $choices helper_reserve] - $iq}]
        set units [expr {int(floor($spare / $unit + 1e-9))}]
        if {$pick eq "" || $units < [dict get $pick units]} {
            set pick [dict create units $units corner $corner spare $spare unit $unit]
        }
    }
    if {$pick eq ""} {
        error "no mirror rows for the helper's budget"
    }
    return $pick
}

# Stages 2 and 3: the M13:M12 drawings that sink I13, then the compensation search,
# which takes the drawing and the counts of Cm and Cc.
proc sizer::size::step_compensation {resultVar} {
    upvar 1 $resultVar result
    set kit [dict get $result kit]
    set choices [dict get $result choices]
    set spread [dict get $result spread]
    set drawings [stage3 $kit $choices [dict get $result shapes] [dict get $result rows] $spread]
    dict set result drawings $drawings
    set compensation [sizer::stability::compensate $kit $result $drawings $spread \
        [file join [dict get $result work] stability] [dict get $result jobs]]
    dict set result compensation $compensation
    dict set result stability [dict get $compensation records]
    set stage3 [lindex $drawings [dict get $compensation drawing]]
    set series [dict get $choices m12_series]
    dict set result shapes M12 [shape nfet [dict get $stage3 n12] $series]
    dict set result shapes M13 [shape nfet [expr {[dict get $stage3 n12] * [dict get $stage3 ratio]}] $series]
    dict set result stage3 $stage3
    dict set result cc [list [dict get $compensation cc] [mim_unit $kit $choices cc]]
    dict set result cm [list [dict get $compensation cm] [mim_unit $kit $choices cm]]
    check result compensation [dict get $compensation holds] [sizer::stability::verdict_text $compensation]
    foreach point [dict get $stage3 points] {
        set name [dict get $point corner]_[dict get $point bias]
        check result sink_$name [budget_ok $point] \
            [format "largest sink %.2f uA at -3 sigma, I13 %.2f uA at +3 sigma" \
                [expr {[dict get $point sink] * 1e6}] [expr {[dict get $point need] * 1e6}]]
    }
    dict set result stage2 [dict get $stage3 nominal]
}

# Quiescent current on every corner, bias end and load.
proc sizer::size::step_quiescent_current {resultVar} {
    upvar 1 $resultVar result
    set kit [dict get $result kit]
    set iq_limit [sizer::limits::spec_value [sizer::limits::path $kit] quiescent_current max]
    set highest [iq_worst [dict get $result stage3 points] [dict get $result loads]]
    dict set result iq_worst $highest
    check result quiescent_current [iq_ok [lindex $highest 3] $iq_limit] \
        [format "%.2f uA at %s, %s bias and %g mA, at most %g uA" [expr {[lindex $highest 3] * 1e6}] \
            [lindex $highest 0] [lindex $highest 1] [expr {[lindex $highest 2] * 1e3}] $iq_limit]
}

# Stage gains and DC PSR at tt, eq. (4) to (7); stage 1 at the currents of the bias
# run and each device at its own VDS, which moves with x1 and so with the load.
proc sizer::size::step_stage_gains {resultVar} {
    upvar 1 $resultVar result
    set kit [dict get $result kit]
    set choices [dict get $result choices]
    set shapes [dict get $result shapes]
    set bias [dict get $result bias corners]
    set rows [dict get $result rows]
    set stage3 [dict get $result stage3]
    set vref [dict get [sizer::limits::kit_corner $kit tt] params vref]
    set beta 1.0
    set ib2 [dict get $choices ib2]

    # operating points at tt, for offset and noise
    set op [dict create]
    foreach name {M1 M3 M9} {
        dict set op $name [device $kit tt $choices $shapes $name [dict get $result currents $name]]
    }
    dict set result op $op

    set tt [lindex $rows [lsearch -index 1 $rows tt]]
    set ratio [dict get $stage3 ratio]
    set stage1 [stage1_currents $shapes [dict get $bias tt]]
    set points {}
    foreach index {0 1} {
        lappend points $index [expr {[dict get $stage1 ib2] - [dict get $tt i13_$index] / $ratio}]
    }
    set nodes [sizer::decks::stage1_nodes $kit tt $choices $shapes $stage1 [dict get $bias tt] $vref $points \
        [file join [dict get $result work] stage1] [dict get $result jobs]]
    set gains [dict create currents $stage1]
    foreach index {0 1} {
        set vds [stage1_vds [dict get $nodes $index]]
        set first [stage1_gain $kit tt $choices $shapes $stage1 $vds]
        set i13 [dict get $tt i13_$index]
        set second [stage2 $kit tt $choices $shapes $ib2 [expr {$i13 / $ratio}]]
        set m13 [device $kit tt $choices $shapes M13 $i13]
        set g14 [dict get $tt g14_$index]
        set ro13 [expr {1 / [dict get $m13 gds]}]
        set third [expr {[dict get $m13 gm] / ($g14 + [dict get $m13 gds])}]
        set subtractor [sizer::eq::subtractor_gain $ro13 $g14]
        set psr [dc_psr [dict get $tt gmp_$index] [dict get $tt gdsp_$index] $beta \
            [expr {[dict get $first gain] * [dict get $second gain] * $third}] $subtractor]
        dict set gains $index [dict merge $psr [dict create stage1 [dict get $first gain] \
            gm1 [dict get $first devices M1 gm] nodes [dict get $nodes $index] vds $vds \
            stage2 [dict get $second gain] stage2_pole [dict get $second pole] stage3 $third subtractor $subtractor]]
    }
    dict set result gains $gains
}

# Gate pole at the light load, least over the corners, and the supply and the
# current of the bias block, stage 1 and stage 2 on each corner.
proc sizer::size::step_corners {resultVar} {
    upvar 1 $resultVar result
    set kit [dict get $result kit]
    set rows [dict get $result rows]
    dict set result gate_pole [gate_pole $rows]
    foreach row $rows {
        set corner [dict get $row corner]
        dict set result vin $corner [dict get [sizer::limits::kit_corner $kit $corner] vdd]
        dict set result rest $corner [rest_current [dict get $result choices] [dict get $result bias corners $corner factor] \
            [dict get $result bias corners $corner block]]
    }
}

# Headroom at the lowest input, ss_cold and ff_hot.
proc sizer::size::step_headroom_checks {resultVar} {
    upvar 1 $resultVar result
    foreach corner {ss_cold ff_hot} {
        headroom result [dict get $result kit] $corner [dict get $result choices] [dict get $result shapes] \
            [dict get $result currents] [dict get $result rows] [sizer::kit::get [dict get $result kit] vout] \
            [dict get $result loads] [dict get $result work]
    }
}

proc sizer::size::step_offset {resultVar} {
    upvar 1 $resultVar result
    set kit [dict get $result kit]
    set choices [dict get $result choices]
    set shapes [dict get $result shapes]
    set op [dict get $result op]
    set gm1 [dict get $op M1 gm]
    set pair_sigma [expr {[sizer::mismatch::sigma $kit nfet [area $choices $shapes M1]] * 1e-3}]
    set terms {}
    foreach {name kind} {M3 pfet M9 nfet} {
        lappend terms [expr {[sizer::mismatch::sigma $kit $kind [area $choices $shapes $name]] * 1e-3}] \
            [dict get $op $name gm]
    }
    set loads [referred $gm1 $terms]
    set total [expr {hypot($pair_sigma, $loads)}]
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
}

# Noise of the loads referred to the input; each load is a pair of devices.
proc sizer::size::step_noise {resultVar} {
    upvar 1 $resultVar result
    set kit [dict get $result kit]
    set choices [dict get $result choices]
    set shapes [dict get $result shapes]
    set op [dict get $result op]
    set terms {}
    foreach {name kind} {M3 pfet M9 nfet} {
        set shape [dict get $shapes $name]
        lappend terms [sizer::decks::noise $kit $kind [expr {[dict get $shape parallel] * [dict get $choices unit_w]}] \
            [expr {[dict get $shape series] * [dict get $choices unit_l]}] [dict get $result currents $name] \
            [dict get $result work] [dict get $result jobs]] \
            [dict get $op $name gm]
    }
    set load_noise [referred [dict get $op M1 gm] $terms 2]
    set pair_noise [dict get $result pair_noise]
    dict set result noise [dict create pair $pair_noise loads $load_noise]
    check result noise_pair [at_most $pair_noise [dict get $choices noise_pair]] \
        [format "pair %.1f uV, at most %.1f uV" [expr {$pair_noise * 1e6}] [expr {[dict get $choices noise_pair] * 1e6}]]
    check result noise_loads [at_most $load_noise [dict get $choices noise_loads]] \
        [format "loads %.1f uV, at most %.1f uV" [expr {$load_noise * 1e6}] [expr {[dict get $choices noise_loads] * 1e6}]]
}

proc sizer::size::iq_ok {iq limit_ua} {
    at_most [expr {$iq * 1e6}] $limit_ua
}

proc sizer::size::check {resultVar name ok text} {
    upvar 1 $resultVar result
    dict lappend result checks [list $name [expr {$ok ? "met" : "NOT MET"}] $text]
}

# STAGE 1 AT ITS OWN DRAIN VOLTAGES
# Currents of stage 1 from the unit currents of the bias run at one corner: M3 and
# M4 mirror the pfet unit, MT the nfet unit, and each branch through the cascodes
# carries the difference. MB2, a pfet mirror too, feeds M11 and M12.
proc sizer::size::stage1_currents {shapes entry} {
    foreach key {unit_p unit_n} {
        if {![dict exists $entry $key]} {
            error "the bias run gives no $key"
        }
        set value [dict get $entry $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "the bias run's $key is not a positive current: $value"
        }
    }
    set source [expr {[dict get $shapes M4 parallel] * [dict get $entry unit_p]}]
    set pair [expr {[dict get $shapes MT parallel] * [dict get $entry unit_n] / 2.0}]
    set branch [expr {$source - $pair}]
    if {$branch <= 0} {
        error [format "stage 1 has no branch current: %.3g A from M4 against %.3g A into M2" $source $pair]
    }
    dict create pair $pair source $source branch $branch \
        ib2 [expr {[dict get $shapes MB2 parallel] * [dict get $entry unit_p]}]
}

# The VDS of each stage-1 device from its nodes, in magnitudes; a stack is one
# device across the whole stack. A VDS at or below zero is an error.
proc sizer::size::stage1_vds {nodes} {
    foreach key {vin fold drain10 x1 a1 tail} {
        if {![dict exists $nodes $key]} {
            error "stage-1 nodes lack $key"
        }
        set value [dict get $nodes $key]
        if {![string is double -strict $value]} {
            error "stage-1 node $key is not a number: $value"
        }
        set $key $value
    }
    set vds [dict create \
        M1 [expr {$fold - $tail}] M2 [expr {$fold - $tail}] \
        M3 [expr {$vin - $fold}] M4 [expr {$vin - $fold}] \
        M5 [expr {$fold - $a1}] M6 [expr {$fold - $x1}] \
        M7 [expr {$a1 - $drain10}] M8 [expr {$x1 - $drain10}] \
        M9 $drain10 M10 $drain10]
    dict for {name value} $vds {
        if {$value <= 0} {
            error [format "stage 1: %s has a VDS of %.3f V" $name $value]
        }
    }
    return $vds
}

# Gain of stage 1 (Section IV-B) with every device read at its own VDS. Returns
# the gain and the devices.
proc sizer::size::stage1_gain {kit corner choices shapes currents vds} {
    set devices [dict create]
    foreach {name current} [list M1 pair M2 pair M4 source M6 branch M8 branch M10 branch] {
        dict set devices $name [device_at $kit $corner $choices $shapes $name [dict get $currents $current] \
            [dict get $vds $name]]
    }
    set ro [dict create]
    foreach name {M2 M4 M6 M8 M10} {
        dict set ro $name [expr {1.0 / [dict get $devices $name gds]}]
    }
    set gain [sizer::eq::folded_cascode_gain [dict get $devices M1 gm] [dict get $ro M2] [dict get $ro M4] \
        [dict get $devices M6 gm] [dict get $ro M6] [dict get $devices M8 gm] [dict get $ro M8] [dict get $ro M10]]
    dict create gain $gain devices $devices
}

# HEADROOM
# Node voltages at the lowest input from the tables at VSB = 0, with the tail node
# from its own operating point. The bias block is taken to
# place the folding node and the mirror drains exactly one margin above their least
# value, so M3 and M9 sit on the margin and the stages above them get the rest.
proc sizer::size::headroom {resultVar kit corner choices shapes currents rows vout loads work} {
    upvar 1 $resultVar result
    set m [dict get $choices headroom_margin]
    set vin [dict get [sizer::limits::kit_corner $kit $corner] vdd]
    set ib2 [dict get $choices ib2]
    foreach name {M1 MT M3 M5 M7 M9 MB2} {
        set op($name) [device $kit $corner $choices $shapes $name [dict get $currents $name]]
    }

    set tail [sizer::decks::tail_voltage $kit $corner $choices $shapes [dict get $currents M1] $vout \
        $work]
    set fold [expr {$vin - [dict get $op(M3) vdsat] - $m}]
    set drain10 [expr {[dict get $op(M9) vdsat] + $m}]
    set entries [list \
        MT $tail [dict get $op(MT) vdsat] \
        M1 [expr {$fold - $tail}] [dict get $op(M1) vdsat] \
        M7 [expr {[dict get $op(M9) vgs] - $drain10}] [dict get $op(M7) vdsat]]

    # Where M15 is drawn, M11's drain sits one VSG of M15 above M15's gate. The tables
    # hold VSB = 0, and M15's body is on vin, so this drain is read low: safe for M11
    # and M15, not for MB2.
    switch -- [dict get $choices m15_gate] {
        nbias { set gate15 [dict get $result bias corners $corner nbias] }
        vss { set gate15 0.0 }
        default { set gate15 "" }
    }
    set row [lindex $rows [lsearch -index 1 $rows $corner]]
    set n12 [dict get $shapes M12 parallel]
    set n13 [dict get $shapes M13 parallel]
    foreach index {0 1} load [lmap load $loads {sizer::pass::milliamps $load}] {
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
        set drain11 $out2
        if {$gate15 ne ""} {
            set m15 [device $kit $corner $choices $shapes M15 $i12]
            set drain11 [expr {$gate15 + [dict get $m15 vgs]}]
            lappend entries M15_${load}mA [expr {$drain11 - $out2}] [dict get $m15 vdsat]
        }
        set gate [expr {$vin - [dict get $row vsg_$index]}]
        lappend entries \
            M5_${load}mA [expr {$fold - $x1}] [dict get $op(M5) vdsat] \
            M8_${load}mA [expr {$x1 - $drain10}] [dict get $op(M7) vdsat] \
            M11_${load}mA $drain11 [dict get $m11 vdsat] \
            MB2_${load}mA [expr {$vin - $drain11}] [dict get $op(MB2) vdsat] \
            M13_${load}mA $gate [dict get $m13 vdsat]
        # the helper's feed caps its current at the heavy load only; at the light
        # load it is in triode by design
        if {$index == 1} {
            set m14c [device $kit $corner $choices $shapes M14C [dict get $row ih_1]]
            lappend entries M14C_${load}mA [dict get $row vsd14c_1] [dict get $m14c vdsat]
        }
    }
    lassign [headroom_verdicts $entries $m] verdicts spare
    foreach {name ok text} $verdicts {
        check result headroom_${corner}_$name $ok $text
    }
    dict set result headroom $corner $spare
}

# Each entry (name, VDS, VDSsat) against VDSsat plus the margin. Returns the
# verdicts (name, met, text) and the least spare as name and volts.
proc sizer::size::headroom_verdicts {entries margin} {
    set verdicts {}
    set spares {}
    foreach {name vds vdsat} $entries {
        lappend verdicts $name [headroom_ok $vds $vdsat $margin] \
            [format "VDS %.3f V, VDSsat %.3f V plus %.3f V" $vds $vdsat $margin]
        lappend spares [list $name [expr {$vds - $vdsat - $margin}]]
    }
    list $verdicts [least $spares 1]
}

# REPORT
proc sizer::size::report {result} {
    set kit [dict get $result kit]
    set choices [dict get $result choices]
    set unit [dict get $result unit]
    set pass [dict get $result pass]
    set loads [dict get $result loads]
    lassign [lmap load $loads {sizer::pass::milliamps $load}] light heavy
    set ua 1e6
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
    lappend lines [format "M14: %d in series of %.2f um, drawn K %.0f" [dict get $result m14_stack] \
        [dict get $result m14_width] [dict get $result k]]
    set helper [dict get $result helper]
    set budget [dict get $helper budget]
    lappend lines [format "helper: M14A %d copies of the M14 stack, M14C %d units of %d in series (the budget allows %d: %.2f uA spare at %s)" \
        [dict get $result m14a_copies] [dict get $result shapes M14C parallel] [dict get $result shapes M14C series] \
        [dict get $budget units] [expr {[dict get $budget spare] * 1e6}] [dict get $budget corner]]
    lappend lines [format "  screen with M13:M12 %d, Cm %d and Cc %d held, at %s, 0.5 mA: %s" [dict get $helper ratio] \
        [dict get $helper cm] [dict get $helper cc] [join [dict get $helper corners] " and "] \
        [expr {[dict get $helper holds] ? "the pick holds the search's margins" \
            : "no count holds the search's margins, so the copies short of them by the least are drawn"}]]
    foreach {copies units pm clearance} [helper_lines [dict get $helper records]] {
        lappend lines [format "  screen: %d copies, %d units: least margin %s, least clearance %s" $copies $units $pm $clearance]
    }
    foreach row [dict get $result rows] {
        lappend lines [format "  %-8s helper %.3f uA, M14C VSD %.3f V at %s mA; %.3f uA, %.3f V at %s mA" [dict get $row corner] \
            [expr {[dict get $row ih_0] * 1e6}] [dict get $row vsd14c_0] $light \
            [expr {[dict get $row ih_1] * 1e6}] [dict get $row vsd14c_1] $heavy]
    }
    set bias [dict get $result bias]
    lappend lines [format "bias block: MBR %d units in series; at each corner the unit current over the reference of %.3g A, the block's own current, vcp and vcn:" \
        [dict get $bias series] [dict get $choices bias_reference]]
    dict for {corner entry} [dict get $bias corners] {
        lappend lines [format "  %-8s factor %.3f  block %.3f uA  vcp %.3f V  vcn %.3f V  nbias unit %.3f uA  start-up %.4f, %.2g A left" $corner \
            [dict get $entry factor] [expr {[dict get $entry block] * 1e6}] [dict get $entry vcp] [dict get $entry vcn] \
            [expr {[dict get $entry unit_n] * 1e6}] [dict get $entry started] [dict get $entry startup]]
    }
    foreach which {cc cm} name {Cc Cm} {
        lassign [dict get $result $which] units unit
        lappend lines [format "%s: %d units of %.0f x %.0f um, %.2f pF at the typical MIM, %.0f um2" $name $units \
            [dict get $choices ${which}_unit_w] [dict get $choices ${which}_unit_l] [expr {$units * $unit * 1e12}] \
            [expr {$units * [dict get $choices ${which}_unit_w] * [dict get $choices ${which}_unit_l]}]]
    }
    if {[dict exists $result compensation]} {
        set compensation [dict get $result compensation]
        set counts [dict get $compensation counts]
        lappend lines [format "compensation search: %d candidates screened; ngspice runs: %d loop-gain AC, %d PSR, %d loop gain with load steps" \
            [dict get $compensation tried] [dict get $counts ac] [dict get $counts psr] [dict get $counts transient]]
        lappend lines {*}[sizer::stability::summary [dict get $result stability]]
    }
        lappend lines "corner   ratio@${light}mA ratio@${heavy}mA  I13@${light}mA(uA) I13@${heavy}mA(uA) VSG@${heavy}mA(V) VDSsat@${heavy}mA(V) gmP*roP@${heavy}mA gate pole@${light}mA(Hz)"
    foreach row [dict get $result rows] {
        lappend lines [format "%-8s %11.0f %10.0f %14.3f %12.2f %11.3f %14.3f %12.2f %18.3g" [dict get $row corner] \
            [dict get $row ratio_0] [dict get $row ratio_1] [expr {[dict get $row i13_0] * $ua}] \
            [expr {[dict get $row i13_1] * $ua}] [dict get $row vsg_1] [dict get $row vdsat_1] \
            [expr {[dict get $row gmp_1] / [dict get $row gdsp_1]}] [dict get $row pole_0]]
    }
    set spread [dict get $result spread]
    lappend lines [format "I13 over %d mismatch samples at tt: sigma %.1f %% at $light mA, %.1f %% at $heavy mA" \
        [dict get $spread count] [expr {100 * [dict get $spread relative_0]}] [expr {100 * [dict get $spread relative_1]}]]
    lassign [dict get $result gate_pole] corner pole
    lappend lines [format "gate pole at $light mA with vout held: least %.3g Hz at %s" $pole $corner]

    set stage3 [dict get $result stage3]
    lappend lines [format "M13:M12 ratio %d (M12 %d x %d, M13 %d x %d), of the drawings that sink I13: %s" \
        [dict get $stage3 ratio] [dict get $stage3 n12] [dict get $choices m12_series] \
        [expr {[dict get $stage3 n12] * [dict get $stage3 ratio]}] [dict get $choices m12_series] \
        [join [lmap drawing [dict get $result drawings] {format "%d (M12 %d)" [dict get $drawing ratio] [dict get $drawing n12]}] ", "]]
    lappend lines "stage 2 at the nominal bias, no mismatch:"
    lappend lines "  corner   load(mA)  I12(uA)  I11(uA)   gain  out2 pole(Hz)  M13 into M14  gmP*roP  inner loop"
    foreach entry [dict get $result stage2] {
        lappend lines [format "  %-8s %8.1f %8.3f %8.3f %6.2f %14.3g %13.2f %8.2f %11.1f" [dict get $entry corner] \
            [expr {[lindex $loads [dict get $entry load]] * 1e3}] [expr {[dict get $entry i12] * $ua}] \
            [expr {[dict get $entry i11] * $ua}] [dict get $entry gain] [dict get $entry pole] \
            [dict get $entry stage3] [dict get $entry pass] [dict get $entry inner]]
    }
    lappend lines "budget points at $heavy mA: I13 at +3 sigma, the M13:M12 mirror at -3 sigma:"
    lappend lines "  corner   bias     factor  IB2(uA)  need(uA)  sink(uA)  mirror sigma  I12(uA)  M11 standing(uA)  gain  Iq@${light}mA(uA)  Iq@${heavy}mA(uA)"
    foreach point [dict get $stage3 points] {
        lappend lines [format "  %-8s %-8s %6.3f %8.2f %9.2f %9.2f %12.1f%% %8.3f %17.3f %5.2f %13.2f %12.2f" \
            [dict get $point corner] [dict get $point bias] [dict get $point factor] \
            [expr {[dict get $point ib2] * $ua}] [expr {[dict get $point need] * $ua}] \
            [expr {[dict get $point sink] * $ua}] [expr {100 * [dict get $point mirror_sigma]}] \
            [expr {[dict get $point i12] * $ua}] [expr {[dict get $point i11] * $ua}] [dict get $point gain] \
            [expr {[lindex [dict get $point iq] 0] * $ua}] [expr {[lindex [dict get $point iq] 1] * $ua}]]
    }

    # current table at the highest quiescent current
    lassign [dict get $result iq_worst] corner bias load iq
    foreach point [dict get $stage3 points] {
        if {[dict get $point corner] eq $corner && [dict get $point bias] eq $bias} { set at $point }
    }
    set factor [dict get $at factor]
    set block [dict get $result bias corners $corner block]
    set i13 [expr {$iq - [rest_current $choices $factor $block]}]
    set i12 [expr {$i13 / [dict get $stage3 ratio]}]
    lappend lines [format "current at the highest quiescent current, %s, %s bias, %g mA (uA):" $corner $bias [expr {$load * 1e3}]]
    foreach {name value} [list \
            "bias block" $block \
            "stage 1" [expr {$factor * ([dict get $choices ib1] + 2 * [dict get $choices branch])}] \
            "stage 2, M12" $i12 \
            "stage 2, M11 standing" [expr {$factor * [dict get $choices ib2] - $i12}] \
            "stage 3, I13 at +3 sigma" $i13 \
            "total" $iq] {
        lappend lines [format "  %-26s %6.2f" $name [expr {$value * $ua}]]
    }

    set gains [dict get $result gains]
    set currents [dict get $gains currents]
    lappend lines [format "predicted at tt: vout %.3f V (eq. (1)); stage 1 from the bias run: pair %.3f uA, sources %.3f uA, branch %.3f uA" \
        [dict get $result vout] [expr {[dict get $currents pair] * $ua}] [expr {[dict get $currents source] * $ua}] \
        [expr {[dict get $currents branch] * $ua}]]
    foreach index {0 1} load $loads {
        set load [expr {$load * 1e3}]
        set entry [dict get $gains $index]
        set nodes [dict get $entry nodes]
        lappend lines [format "  at %4.1f mA: stage 1 %.0f with gm1 %.1f uS; nodes (V) fold %.3f, x1 %.3f, drain10 %.3f, a1 %.3f, tail %.3f" \
            $load [dict get $entry stage1] [expr {[dict get $entry gm1] * 1e6}] [dict get $nodes fold] [dict get $nodes x1] \
            [dict get $nodes drain10] [dict get $nodes a1] [dict get $nodes tail]]
        lappend lines "    VDS (V): [join [lmap {name value} [dict get $entry vds] {format "%s %.3f" $name $value}] {, }]"
        lappend lines [format "    stage 2 %.2f (out2 pole %.3g Hz), M13 into M14 %.2f, subtractor (eq. (7)) %.5f,\
            A_Pdd %.2f, A_P %.2f (eq. (4), (5)), DC PSR %.1f dB (eq. (6))" \
            [dict get $entry stage2] [dict get $entry stage2_pole] [dict get $entry stage3] [dict get $entry subtractor] \
            [dict get $entry apdd] [dict get $entry ap] [dict get $entry psr_db]]
    }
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

# VERDICT
# Unmet budgets against the list of known misses. A listed miss that is met now is
# stale and fails, so that the list only shrinks with the design. Returns the exit
# status and the lines to print, each with its stream.
proc sizer::size::verdict {kit unmet known {listing "the list of known misses"}} {
    set status 0
    set lines {}
    foreach name $unmet {
        if {$name in $known} {
            lappend lines stdout "known miss: $name"
        } else {
            lappend lines stderr "size_ldo: budget not met for $kit: $name"
            set status 1
        }
    }
    foreach name $known {
        if {$name ni $unmet} {
            lappend lines stderr "size_ldo: $name is listed in $listing but is met: remove it"
            set status 1
        }
    }
    list $status $lines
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
