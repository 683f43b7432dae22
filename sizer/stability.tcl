namespace eval sizer::stability {}

# BENCH DECKS
# The testbench of xschem/bench netlisted for the kit into a folder.
proc sizer::stability::bench {kit name folder} {
    set path [file join $folder $name.spice]
    set code [catch {exec bash [file join $sizer::root bin netlist] \
        [file join $sizer::root xschem bench $name.sch] $path bench $kit} message]
    if {$code} {
        error "netlist of bench $name failed: $message"
    }
    return $path
}

# A bench deck with the models of a corner, the regulator's netlist and the row's
# values. The values follow the bench's own defaults, because ngspice keeps the last
# .param of a name.
proc sizer::stability::deck {kit corner bench netlist values {options ""}} {
    set fh [open $bench]
    set lines [split [string trimright [read $fh]] \n]
    close $fh
    if {[lindex $lines end] ne ".end"} {
        error "$bench: the deck does not end with .end"
    }
    set body [lrange $lines 1 end-1]
    set params [dict merge [dict create vdd [dict get $corner vdd]] [dict get $corner params] $values]
    set deck [list "* [file rootname [file tail $bench]] at [dict get $corner name]" \
        {*}[split [sizer::kit::models $kit $corner] \n] ".temp [dict get $corner temp]" \
        {*}[expr {$options eq "" ? "" : [list ".option $options"]}] ".include $netlist" {*}$body]
    dict for {name value} $params {
        lappend deck ".param $name=$value"
    }
    lappend deck .end
    return [join $deck \n]\n
}

# The corner with the kit's lowest MIM, which gives the least Cc of every unit count.
proc sizer::stability::low_cap {kit corner} {
    dict set corner cap [lindex [sizer::kit::get $kit passives] 0]
}

# FIGURES
# The "name = value" lines that a bench prints, one value for each of $names. An
# ngspice error, an empty or garbled value and a missing name fail.
proc sizer::stability::figures {text names where} {
    set found [dict create]
    sizer::spice::errors $text $where
    foreach line [split $text \n] {
        if {![regexp {^\s*([a-z_0-9]+)\s*=(.*)$} $line -> name value]} continue
        if {$name ni $names} continue
        set value [string trim $value]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$where: garbled figure line: $line"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$where: figure $name missing"
        }
    }
    return $found
}

# The corner with the kit's highest MIM, which costs PSR the most.
proc sizer::stability::high_cap {kit corner} {
    dict set corner cap [lindex [sizer::kit::get $kit passives] end]
}

# NEEDS
# What a candidate must hold, with the margins of the choices: the phase-margin row
# of the limits file, the phase-clearance row of our own (signoff/benches.toml) and
# the psr_10k row.
proc sizer::stability::needs {kit choices} {
    set limits [sizer::limits::path $kit]
    set own [file join $sizer::root signoff benches.toml]
    dict create \
        pm [expr {[sizer::limits::spec_value $limits phase_margin min] + [dict get $choices stability_margin]}] \
        clearance [expr {[sizer::limits::spec_value $own phase_clearance min] + [dict get $choices clearance_margin]}] \
        psr [expr {[sizer::limits::spec_value $limits psr_10k max] - [dict get $choices psr_margin]}] \
        ring [sizer::ring::ratio_at_pm [expr {[sizer::limits::spec_value $limits phase_margin min] + [dict get $choices stability_margin]}]]
}

# The points of the loop-gain screen, {iload cload}: every load and output
# capacitance of the two phase-margin rows, light loads first.
proc sizer::stability::points {kit} {
    set limits [sizer::limits::path $kit]
    set points {}
    foreach row {phase_margin phase_margin_10pf} {
        set cload [sizer::limits::spec_at $limits $row cload]
        foreach iload [sizer::limits::spec_at $limits $row iload] {
            lappend points [list $iload $cload]
        }
    }
    lsort -real -index 0 $points
}

# The points of the screen at the light load (both output capacitances) and the
# rest, as two lists.
proc sizer::stability::light_points {kit} {
    set points [points $kit]
    set light [lindex $points 0 0]
    set first {}
    set rest {}
    foreach point $points {
        if {[lindex $point 0] == $light} { lappend first $point } else { lappend rest $point }
    }
    list $first $rest
}

# JUDGEMENT
# A candidate's records against the needs. Returns margins (every loop-gain record
# at or over the phase margin and the clearance needed), psr (every PSR record at
# or under its need), short (the least of phase margin less its need and clearance
# less its need, over the loop-gain records, in degrees), the least phase margin, the
# least clearance and the worst PSR, each {value where}, and failed (the runs
# without a figure). A failed run or a missing kind of record holds nothing.
proc sizer::stability::judge {records needs} {
    set pms {}
    set clearances {}
    set psrs {}
    set shorts {}
    set failed 0
    foreach record $records {
        set where "[dict get $record corner] [dict get $record iload] A [dict get $record cload] F"
        if {[dict exists $record failed]} {
            incr failed
            continue
        }
        switch -- [dict get $record bench] {
            loopgain {
                set pm [dict get $record pm]
                set clearance [dict get $record clearance]
                lappend pms [list $pm $where]
                lappend clearances [list $clearance $where]
                lappend shorts [expr {min($pm - [dict get $needs pm], $clearance - [dict get $needs clearance])}]
            }
            psr {
                lappend psrs [list [dict get $record psr] [dict get $record corner]]
            }
        }
    }
    set judgement [dict create failed $failed margins 0 psr 0 short "" least_pm "" least_clearance "" worst_psr ""]
    if {[llength $pms]} {
        set least_pm [sizer::size::least $pms 0]
        set least_clearance [sizer::size::least $clearances 0]
        dict set judgement least_pm $least_pm
        dict set judgement least_clearance $least_clearance
        dict set judgement short [tcl::mathfunc::min {*}$shorts]
        dict set judgement margins [expr {!$failed && [lindex $least_pm 0] >= [dict get $needs pm] \
            && [lindex $least_clearance 0] >= [dict get $needs clearance]}]
    }
    if {[llength $psrs]} {
        set worst [sizer::size::greatest $psrs 0]
        dict set judgement worst_psr $worst
        dict set judgement psr [expr {!$failed && [lindex $worst 0] <= [dict get $needs psr]}]
    }
    return $judgement
}

# SEARCH
# PSR at 10 kHz falls as Cc grows (the outer loop's gain there is near gm1 over
# 2 pi f Cc) and the margins rise with it (the outer loop's zero gm1/Cc falls below
# the band where the phase nears -180 degrees). So for each count of Cm in $cms the
# search takes the most Cc whose PSR holds ($bound, called with Cm, returns it, or
# less than $least where none holds), judges the margins there ($evaluate, called
# with Cm and Cc, returns a judgement), and where they hold finds the least Cc that
# holds them by bisection. The search stops once a Cm with the least Cc can no
# longer beat the least area found. Returns the pick {cm cc} or "", and every
# candidate judged, {cm cc judgement}, in the order judged.
proc sizer::stability::search {cms least most bound evaluate} {
    set best ""
    set tried {}
    foreach cm $cms {
        if {$best ne "" && $cm + $least >= [tcl::mathop::+ {*}$best]} break
        set top [{*}$bound $cm]
        if {$top < $least} continue
        set top [expr {min($top, $most)}]
        set at [{*}$evaluate $cm $top]
        lappend tried [list $cm $top $at]
        if {![dict get $at margins]} continue
        set low [expr {$least - 1}]
        set high $top
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            set judgement [{*}$evaluate $cm $middle]
            lappend tried [list $cm $middle $judgement]
            if {[dict get $judgement margins]} {
                set high $middle
                set at $judgement
            } else {
                set low $middle
            }
        }
        if {[dict get $at psr] && ($best eq "" || $cm + $high < [tcl::mathop::+ {*}$best])} {
            set best [list $cm $high]
        }
    }
    list $best $tried
}

# The most Cc from $least to $most whose PSR holds, by bisection on PSR runs alone,
# or one less than $least where none holds. $holds is called with a count of Cc.
proc sizer::stability::most_holding {least most holds} {
    if {[{*}$holds $most]} { return $most }
    if {![{*}$holds $least]} { return [expr {$least - 1}] }
    set low $least
    set high $most
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[{*}$holds $middle]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Where no candidate holds: of the candidates tried, each {cm cc judgement}, whose
# PSR holds, the one short of the margins by the least (the lesser of phase margin and
# clearance, each less its need); of all, if none holds PSR. Ties go to the least
# area. Returns its index.
proc sizer::stability::fallback {tried} {
    set pool {}
    set all {}
    for {set index 0} {$index < [llength $tried]} {incr index} {
        set judgement [lindex $tried $index 2]
        if {[dict get $judgement short] eq ""} continue
        lappend all $index
        if {[dict get $judgement psr]} { lappend pool $index }
    }
    if {![llength $pool]} {
        set pool $all
    }
    if {![llength $pool]} {
        error "no candidate of the compensation search gave a loop gain"
    }
    set pick ""
    foreach index $pool {
        if {$pick eq "" || [better [lindex $tried $index] [lindex $tried $pick]]} {
            set pick $index
        }
    }
    return $pick
}

# Whether candidate a {cm cc judgement} ranks over b in the fallback.
proc sizer::stability::better {a b} {
    lassign $a acm acc aj
    lassign $b bcm bcc bj
    if {[dict get $aj short] != [dict get $bj short]} {
        return [expr {[dict get $aj short] > [dict get $bj short]}]
    }
    expr {$acm + $acc < $bcm + $bcc}
}

# RUNS
# One batch of runs of one candidate drawing at the counts of Cm and Cc: loop gain at
# each point with the MIM low (record 0 screens by AC alone, record 1 adds the
# load-step records), and PSR at the psr_10k row with the MIM high and M14 widened
# by three of I13's sigmas, which raises I13 by that much. Returns the records, one
# a run, each with its drawing's ratio and the counts.
proc sizer::stability::batch {kit base spread cm cc points psr record work jobs countsVar {corners {}}} {
    upvar 1 $countsVar counts
    set tag ratio[dict get $base m13_ratio]_cm${cm}_cc$cc[expr {[dict exists $base m14a_copies] ? "_h[dict get $base m14a_copies]x[dict get $base M14C_m]" : ""}]
    set folder [file join $work $tag]
    set params [dict replace $base cm_units $cm cc_units $cc]
    set runs {}
    if {[llength $points]} {
        set netlist [sizer::decks::cell_netlist $kit $params ldo_$kit [file join $folder netlist ldo_$kit.spice]]
        set bench [file join $work bench loopgain.spice]
        if {![llength $corners]} {
            set corners [sizer::limits::corner_names $kit]
        }
        foreach name $corners {
            set corner [low_cap $kit [sizer::limits::kit_corner $kit $name]]
            foreach point $points {
                lassign $point iload cload
                set values [dict create iload $iload cload $cload record $record vfb 0]
                lappend runs [list $name loopgain $values [deck $kit $corner $bench $netlist $values] \
                    [file join $folder [expr {$record ? "tran" : "ac"}]_${name}_${iload}_$cload]]
            }
        }
    }
    if {$psr} {
        set wide [dict replace $params m14_w [format %.3f [expr {[dict get $params m14_w] * (1 + 3 * [dict get $spread relative_1])}]]]
        set netlist [sizer::decks::cell_netlist $kit $wide ldo_$kit [file join $folder wide ldo_$kit.spice]]
        set bench [file join $work bench psr.spice]
        set limits [sizer::limits::path $kit]
        set values [dict create iload [sizer::limits::spec_at $limits psr_10k iload] cload [sizer::limits::spec_at $limits psr_10k cload]]
        foreach name [sizer::limits::corner_names $kit] {
            set corner [high_cap $kit [sizer::limits::kit_corner $kit $name]]
            lappend runs [list $name psr $values [deck $kit $corner $bench $netlist $values] [file join $folder psr_$name]]
        }
    }
    if {![llength $runs]} {
        return {}
    }
    set dirs {}
    foreach run $runs {
        lassign $run name bench values deck dir
        file delete -force $dir
        sizer::spice::prepare $dir $kit $deck
        lappend dirs $dir
        set kind [expr {$bench eq "psr" ? "psr" : ($record ? "transient" : "ac")}]
        dict incr counts $kind
    }
    # SG13G2 at ss_cold found no operating point on some decks; such a point is
    # recorded as failed and fails its candidate
    set outputs [sizer::spice::run $dirs $jobs 1]
    set records {}
    foreach run $runs dir $dirs {
        lassign $run name bench values
        set record [dict create m13 [dict get $base m13_ratio] n12 [dict get $base M12_m] cm $cm cc $cc \
            copies [dict get $base m14a_copies] units [dict get $base M14C_m] \
            corner $name bench $bench iload [dict get $values iload] cload [dict get $values cload]]
        if {$bench eq "loopgain"} {
            dict set record kind [expr {[dict get $values record] ? "transient" : "ac"}]
        }
        lappend records [reading $record $bench [dict get $outputs $dir] $dir [expr {$bench eq "loopgain" && [dict get $values record]}]]
    }
    return $records
}

# The figures of one run into its record, or failed with the reason.
proc sizer::stability::reading {record bench text dir records} {
    if {[string match "*operating point could not be simulated*" $text]} {
        dict set record failed "no operating point"
        return $record
    }
    if {[catch {sizer::spice::errors $text $dir} message]} {
        dict set record failed $message
        return $record
    }
    switch -- $bench {
        loopgain {
            if {[catch {sizer::loop::figures $dir $records 0} result]} {
                dict set record failed $result
                return $record
            }
            set found [dict create {*}[lindex $result 0]]
            foreach {key name} {pm pm_deg crossover crossover_hz dc_gain dc_gain_db clearance phase_clearance_deg
                pm_mp pm_mp_deg crossover_mp crossover_mp_hz pm_m13 pm_m13_deg crossover_m13 crossover_m13_hz} {
                if {[dict exists $found $name]} {
                    dict set record $key [dict get $found $name]
                }
            }
            if {[dict exists $found ring_ratio]} {
                dict set record ratio [dict get $found ring_ratio]
                dict set record ring_hz [dict get $found ring_hz]
            } elseif {[dict exists $found ring_unsettled_mv]} {
                dict set record unsettled [expr {[dict get $found ring_unsettled_mv] / 1e3}]
            }
        }
        psr {
            if {[catch {figures $text {psr_10k_db psr_100k_db} $dir} found]} {
                dict set record failed $found
                return $record
            }
            dict set record psr [dict get $found psr_10k_db]
            dict set record psr_100k [dict get $found psr_100k_db]
        }
    }
    return $record
}

# HELPER SCREEN
# The copies of M14A, one and then twice as many up to m14a_most, at the units of
# M14C that the
# quiescent budget allows, each with M13:M12 and the counts of Cm and Cc held at
# helper_ratio, helper_cm and helper_cc of design/KIT.tcl (M12 one unit), by loop
# gain with the MIM low at the light load with both output capacitances, at the
# corners of helper_corners. The least copies that hold the needs are taken, or
# where none holds, those short of them by the least. Then M14C's units fall by a
# quarter of the budget's at a time, at most three times, while the needs still
# hold, so that the cap takes the least current that holds them. Returns copies,
# units, holds, the judgement of the pick, every record and the count of runs.
proc sizer::stability::helper_screen {kit result units work jobs} {
    set choices [dict get $result choices]
    foreach name [dict get $choices helper_corners] {
        sizer::limits::kit_corner $kit $name
    }
    set most [expr {int([dict get $choices m14a_most])}]
    if {$most < 1 || $units < 1} {
        error "the helper screen has nothing to try: $most copies, $units units of M14C"
    }
    file mkdir [file join $work bench]
    bench $kit loopgain [file join $work bench]
    set screen [dict create kit $kit result $result work $work jobs $jobs needs [needs $kit $choices] \
        first [lindex [light_points $kit] 0] corners [dict get $choices helper_corners] \
        drawing [dict create n12 1 ratio [expr {int([dict get $choices helper_ratio])}]] \
        cm [expr {int([dict get $choices helper_cm])}] cc [expr {int([dict get $choices helper_cc])}] \
        start [clock seconds] counts [dict create ac 0 psr 0 transient 0] records {}]
    set tried {}
    for {set copies 1} {$copies <= $most} {set copies [expr {2 * $copies}]} {
        set judgement [helper_try screen $copies $units]
        lappend tried [list $copies $judgement]
        if {[dict get $judgement margins]} break
    }
    lassign [helper_pick $tried] copies judgement holds
    if {$holds} {
        set step [expr {max(1, $units / 4)}]
        for {set fall 1} {$fall <= 3 && $units - $step >= 1} {incr fall} {
            set fewer [helper_try screen $copies [expr {$units - $step}]]
            if {![dict get $fewer margins]} break
            set units [expr {$units - $step}]
            set judgement $fewer
        }
    }
    dict create copies $copies units $units holds $holds judgement $judgement \
        records [dict get $screen records] counts [dict get $screen counts] needs [dict get $screen needs] \
        corners [dict get $screen corners] cm [dict get $screen cm] cc [dict get $screen cc] \
        ratio [dict get $screen drawing ratio]
}

# One try of the screen: the light-load loop-gain runs at the screen's corners with
# the helper at $copies and $units. Adds the records and the run counts to the
# screen's state and returns the judgement of the runs.
proc sizer::stability::helper_try {screenVar copies units} {
    upvar 1 $screenVar screen
    dict with screen {}
    dict set result m14a_copies $copies
    dict set result shapes M14C [sizer::size::shape pfet $units [dict get $result choices load_series]]
    set base [candidate_params $result $drawing]
    set new [batch $kit $base [dict get $result spread] $cm $cc $first 0 0 $work $jobs counts $corners]
    dict set screen counts $counts
    dict lappend screen records {*}$new
    set judgement [judge $new $needs]
    puts stderr [format "%s helper screen: M14A copies %d, M14C units %d judged; %d ngspice runs so far, %d s" \
        $kit $copies $units [tcl::mathop::+ {*}[dict values $counts]] [expr {[clock seconds] - $start}]]
    return $judgement
}

# The screen's pick from its tries, each {copies judgement} in the order run: the
# first whose margins hold, or where none holds, the one short of the needs by the
# least (ties to the fewer copies). Returns copies, judgement and whether it holds.
proc sizer::stability::helper_pick {tried} {
    foreach entry $tried {
        if {[dict get [lindex $entry 1] margins]} {
            return [list {*}$entry 1]
        }
    }
    set pick ""
    foreach entry $tried {
        set short [dict get [lindex $entry 1] short]
        if {$short eq ""} continue
        if {$pick eq "" || $short > [dict get [lindex $pick 1] short]} {
            set pick $entry
        }
    }
    if {$pick eq ""} {
        error "no run of the helper screen gave a figure"
    }
    list {*}$pick 0
}

# COMPENSATION
# The drawings of stage 3 in order, least ratio first; for each the search over Cm
# and Cc. A candidate is screened at the light load first (loop gain at its points
# with both output capacitances, and PSR); only one that holds there runs the other
# loads. The first drawing with a pick is taken. Load-step records then run at the
# light load, at the pick and at its next smaller Cc, which shows that the pick is
# the least that holds. Returns drawing (its index), cm, cc, holds, the judgement of
# the pick, its neighbour's transient judgement, every record, and the count of runs
# of each kind.
proc sizer::stability::compensate {kit result drawings spread work jobs} {
    set choices [dict get $result choices]
    set needs [needs $kit $choices]
    lassign [light_points $kit] first rest
    set cms {}
    for {set cm [expr {int([dict get $choices cm_least])}]} {$cm <= [dict get $choices cm_most]} {incr cm [expr {int([dict get $choices cm_step])}]} {
        lappend cms $cm
    }
    set least [expr {int([dict get $choices cc_least])}]
    set most [expr {int([dict get $choices cc_most])}]
    if {![llength $cms] || $least < 1 || $most < $least} {
        error "the counts of Cm and Cc are empty: Cm $cms, Cc $least to $most"
    }

    file mkdir [file join $work bench]
    foreach name {loopgain psr} {
        bench $kit $name [file join $work bench]
    }
    variable cache [dict create]
    variable state [dict create kit $kit spread $spread first $first rest $rest needs $needs work $work jobs $jobs \
        least $least most $most start [clock seconds] \
        counts [dict create ac 0 psr 0 transient 0] records {}]
    set tried {}
    set pick ""
    foreach drawing $drawings index [lsearch -all $drawings *] {
        set base [candidate_params $result $drawing]
        dict set state base $base
        dict set state top ""
        lassign [search $cms $least $most sizer::stability::bound sizer::stability::evaluate] found attempts
        foreach attempt $attempts {
            lappend tried [list $index {*}$attempt]
        }
        if {$found ne ""} {
            set pick [list $index {*}$found]
            break
        }
    }
    set holds [expr {$pick ne ""}]
    if {!$holds} {
        set chosen [fallback [lmap entry $tried {lrange $entry 1 end}]]
        set pick [lrange [lindex $tried $chosen] 0 2]
    }
    lassign $pick index cm cc
    set base [candidate_params $result [lindex $drawings $index]]
    dict set state base $base
    set judgement [evaluate $cm $cc 1]

    # load steps at the light load, at the pick and at its next smaller Cc
    set counts [dict get $state counts]
    set records [dict get $state records]
    set transient [batch $kit $base $spread $cm $cc $first 0 1 $work $jobs counts]
    set neighbour ""
    if {$cc > $least} {
        set below [batch $kit $base $spread $cm [expr {$cc - 1}] $first 0 1 $work $jobs counts]
        lappend records {*}$below
        set neighbour [ringing $below]
    }
    lappend records {*}$transient
    set ringing [ringing $transient]
    set holds [expr {$holds && [ring_holds $ringing [dict get $needs ring]]}]
    dict create drawing $index ratio [dict get [lindex $drawings $index] ratio] cm $cm cc $cc holds $holds \
        judgement $judgement ringing $ringing neighbour $neighbour \
        records $records counts $counts needs $needs tried [llength $tried]
}

# The drawn values of one drawing of stage 3, with Cm and Cc to be set.
proc sizer::stability::candidate_params {result drawing} {
    set choices [dict get $result choices]
    set series [dict get $choices m12_series]
    set shapes [dict get $result shapes]
    dict set shapes M12 [sizer::size::shape nfet [dict get $drawing n12] $series]
    dict set shapes M13 [sizer::size::shape nfet [expr {[dict get $drawing n12] * [dict get $drawing ratio]}] $series]
    dict set result shapes $shapes
    dict set result stage3 $drawing
    dict set result cc [list 0 0]
    dict set result cm [list 0 0]
    sizer::params::drawn $result
}

# The most Cc whose PSR holds for the drawing in hand, found once a drawing at the
# first Cm asked: Cm moves PSR at 10 kHz by about 0.1 dB (a study at attempt 18),
# and every candidate judged runs its own PSR again.
proc sizer::stability::bound {cm} {
    variable state
    if {[dict get $state top] eq ""} {
        dict set state bound_cm $cm
        dict set state top [most_holding [dict get $state least] [dict get $state most] sizer::stability::psr_holds]
    }
    dict get $state top
}

# PSR alone at one count of Cc, at the Cm of the bound.
proc sizer::stability::psr_holds {cc} {
    variable state
    foreach name {kit base spread needs work jobs counts bound_cm} {
        set $name [dict get $state $name]
    }
    set records [batch $kit $base $spread $bound_cm $cc {} 1 0 $work $jobs counts]
    dict set state counts $counts
    dict set state records [concat [dict get $state records] $records]
    progress "M13:M12 [dict get $base m13_ratio], PSR bound at Cc $cc"
    dict get [judge $records $needs] psr
}

# One candidate of the search: the light-load screen, then the other loads if it
# holds there, or with whole 1 every load. Judgements are kept, so a candidate runs
# once.
proc sizer::stability::evaluate {cm cc {whole 0}} {
    variable cache
    variable state
    set base [dict get $state base]
    set key [list [dict get $base m13_ratio] [dict get $base M12_m] $cm $cc]
    if {[dict exists $cache $key] && ([dict get $cache $key whole] || !$whole)} {
        return [dict get $cache $key judgement]
    }
    foreach name {kit spread first rest needs work jobs counts} {
        set $name [dict get $state $name]
    }
    set new {}
    if {[dict exists $cache $key]} {
        set records [dict get $cache $key records]
    } else {
        set records [batch $kit $base $spread $cm $cc $first 1 0 $work $jobs counts]
        set new $records
    }
    set judgement [judge $records $needs]
    set complete 0
    if {$whole || ([dict get $judgement margins] && [dict get $judgement psr])} {
        set more [batch $kit $base $spread $cm $cc $rest 0 0 $work $jobs counts]
        lappend records {*}$more
        lappend new {*}$more
        set judgement [judge $records $needs]
        set complete 1
    }
    dict set state counts $counts
    dict set state records [concat [dict get $state records] $new]
    dict set cache $key [dict create judgement $judgement records $records whole $complete]
    progress "M13:M12 [dict get $base m13_ratio], Cm $cm, Cc $cc judged"
    return $judgement
}

# A line on the terminal as each candidate finishes, so that a long search shows
# that it moves.
proc sizer::stability::progress {what} {
    variable state
    set runs [tcl::mathop::+ {*}[dict values [dict get $state counts]]]
    puts stderr [format "%s compensation search: %s; %d ngspice runs so far, %d s" [dict get $state kit] $what \
        $runs [expr {[clock seconds] - [dict get $state start]}]]
}

# Whether load-step records all settled with at most the ratio needed.
proc sizer::stability::ring_holds {ringing need} {
    expr {[dict get $ringing runs] > 0 && ![dict get $ringing unsettled] && ![dict get $ringing failed] \
        && [lindex [dict get $ringing greatest] 0] <= $need}
}

# The greatest settled ringing ratio of load-step records, or the number of records
# that did not settle, or failed.
proc sizer::stability::ringing {records} {
    set ratios {}
    set unsettled 0
    set failed 0
    foreach record $records {
        if {[dict exists $record failed]} {
            incr failed
        } elseif {[dict exists $record unsettled]} {
            incr unsettled
        } elseif {[dict exists $record ratio]} {
            lappend ratios [list [dict get $record ratio] "[dict get $record corner] [dict get $record cload] F"]
        } else {
            incr failed
        }
    }
    set greatest [expr {[llength $ratios] ? [sizer::size::greatest $ratios 0] : ""}]
    dict create greatest $greatest unsettled $unsettled failed $failed runs [llength $records]
}

# RECORD FILE
# One line a record, for the report of the sweep.
proc sizer::stability::save {path command records} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts $fh "# compensation search written by $command"
    foreach record $records {
        puts $fh [list {*}$record]
    }
    close $fh
}

proc sizer::stability::load {path} {
    if {![file readable $path]} {
        error "no record of the compensation search: $path"
    }
    set fh [open $path]
    set lines [split [read $fh] \n]
    close $fh
    set records {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq "" || [string match #* $line]} continue
        if {[catch {dict size $line}] || ![dict exists $line cm] || ![dict exists $line cc] || ![dict exists $line bench]} {
            error "$path:$number: garbled record: $line"
        }
        lappend records $line
    }
    if {![llength $records]} {
        error "$path: no records"
    }
    return $records
}

# CANDIDATES
# The records grouped by candidate and kind of run, {ratio cm cc load-steps} in the
# order first run, with load-steps 1 for the records of the load steps.
proc sizer::stability::groups {records} {
    set groups [dict create]
    foreach record $records {
        set steps [expr {[dict exists $record kind] && [dict get $record kind] eq "transient"}]
        dict lappend groups [list [dict get $record m13] [dict get $record cm] [dict get $record cc] $steps] $record
    }
    return $groups
}

# SUMMARY
# One line a candidate: the least phase margin, the least clearance and the worst
# PSR, each with its place, the runs without a figure, and for load steps the
# greatest settled ratio or the number of records that did not settle.
proc sizer::stability::summary {records} {
    set lines {}
    dict for {key group} [groups $records] {
        lassign $key ratio cm cc steps
        set line [format "  ratio %d, Cm %2d, Cc %2d units:" $ratio $cm $cc]
        if {$steps} {
            set ringing [ringing $group]
            append line " load steps at [dict get $ringing runs] points"
            if {[dict get $ringing greatest] ne ""} {
                append line ", greatest settled ratio [format %.4f [lindex [dict get $ringing greatest] 0]] ([lindex [dict get $ringing greatest] 1])"
            }
            if {[dict get $ringing unsettled]} { append line ", unsettled at [dict get $ringing unsettled]" }
            if {[dict get $ringing failed]} { append line ", failed at [dict get $ringing failed]" }
            lappend lines $line
            continue
        }
        set judgement [judge $group {pm 0 clearance 0 psr 0}]
        append line " [llength $group] runs, least phase margin [place [dict get $judgement least_pm] "%.1f deg"]"
        append line ", least clearance [place [dict get $judgement least_clearance] "%.1f deg"]"
        append line ", worst PSR at 10 kHz [place [dict get $judgement worst_psr] "%.1f dB"]"
        if {[dict get $judgement failed]} { append line ", failed at [dict get $judgement failed] runs" }
        lappend lines $line
    }
    return $lines
}

proc sizer::stability::place {pair format} {
    if {$pair eq ""} { return "none" }
    return "[format $format [lindex $pair 0]] ([lindex $pair 1])"
}

# TABLE
# One line a candidate, in the order run.
proc sizer::stability::table {records} {
    set lines [list "| M13:M12 | Cm units | Cc units | Runs | Least phase margin (deg) | Least clearance (deg) | Worst PSR at 10 kHz, 10 mA (dB) | Load steps at the light load |" \
        "|---|---|---|---|---|---|---|---|"]
    set rows [dict create]
    dict for {key group} [groups $records] {
        lassign $key ratio cm cc steps
        set row [list $ratio $cm $cc]
        if {![dict exists $rows $row]} {
            dict set rows $row [dict create runs 0 pm "" clearance "" psr "" steps ""]
        }
        dict set rows $row runs [expr {[dict get $rows $row runs] + [llength $group]}]
        if {$steps} {
            set ringing [ringing $group]
            set text [expr {[dict get $ringing greatest] eq "" ? "" : "greatest [format %.4f [lindex [dict get $ringing greatest] 0]]"}]
            if {[dict get $ringing unsettled]} { lappend text "unsettled at [dict get $ringing unsettled] of [dict get $ringing runs]" }
            if {[dict get $ringing failed]} { lappend text "failed at [dict get $ringing failed]" }
            dict set rows $row steps [join $text ", "]
            continue
        }
        set judgement [judge $group {pm 0 clearance 0 psr 0}]
        dict set rows $row pm [place [dict get $judgement least_pm] %.1f]
        dict set rows $row clearance [place [dict get $judgement least_clearance] %.1f]
        dict set rows $row psr [expr {[dict get $judgement worst_psr] eq "" ? "not run" : [place [dict get $judgement worst_psr] %.1f]}]
        if {[dict get $judgement failed]} {
            dict set rows $row pm "[dict get $rows $row pm], [dict get $judgement failed] runs failed"
        }
    }
    dict for {row cells} $rows {
        lappend lines "| [join $row { | }] | [dict get $cells runs] | [dict get $cells pm] | [dict get $cells clearance] | [dict get $cells psr] | [dict get $cells steps] |"
    }
    join $lines \n
}

# One line a corner and point of one candidate: both margins with their crossovers,
# the lesser, the clearance and the ringing ratio where a load step ran; then PSR.
proc sizer::stability::detail {records ratio cm cc} {
    set lines [list "| Corner | Load (mA) | Cload (pF) | Margin around MP (deg) | Its crossover (MHz) | Margin at the M13 drain (deg) | Its crossover (MHz) | Lesser margin (deg) | Clearance (deg) | Ringing ratio |" \
        "|---|---|---|---|---|---|---|---|---|---|"]
    set psr {}
    set steps [dict create]
    foreach record $records {
        if {[dict get $record m13] != $ratio || [dict get $record cm] != $cm || [dict get $record cc] != $cc} continue
        if {[dict exists $record kind] && [dict get $record kind] eq "transient"} {
            set key [list [dict get $record corner] [dict get $record iload] [dict get $record cload]]
            if {[dict exists $record failed]} {
                dict set steps $key failed
            } elseif {[dict exists $record unsettled]} {
                dict set steps $key unsettled
            } else {
                dict set steps $key [format %.4f [dict get $record ratio]]
            }
        }
    }
    foreach record $records {
        if {[dict get $record m13] != $ratio || [dict get $record cm] != $cm || [dict get $record cc] != $cc} continue
        if {[dict exists $record kind] && [dict get $record kind] eq "transient"} continue
        set corner [dict get $record corner]
        if {[dict get $record bench] eq "psr"} {
            lappend psr [expr {[dict exists $record failed] ? "$corner failed" : [format "%s %.1f dB at 10 kHz, %.1f dB at 100 kHz" $corner [dict get $record psr] [dict get $record psr_100k]]}]
            continue
        }
        set key [list $corner [dict get $record iload] [dict get $record cload]]
        set head "| $corner | [format %g [expr {[dict get $record iload] * 1e3}]] | [format %g [expr {[dict get $record cload] * 1e12}]] |"
        if {[dict exists $record failed]} {
            lappend lines "$head failed | | | | | | | |"
            continue
        }
        set cells {}
        foreach {name scale format} {pm_mp 1 %.1f crossover_mp 1e-6 %.3g pm_m13 1 %.1f crossover_m13 1e-6 %.3g pm 1 %.1f clearance 1 %.1f} {
            if {[dict exists $record $name]} {
                lappend cells [format $format [expr {[dict get $record $name] * $scale}]]
            } else {
                lappend cells "below 0 dB"
            }
        }
        if {[dict exists $steps $key]} {
            lappend cells [dict get $steps $key]
        } else {
            lappend cells "not run"
        }
        lappend lines "$head [join $cells { | }] |"
    }
    lappend lines "" "PSR with the MIM high and I13 at +3 sigma, 10 mA, 100 pF: [join $psr {; }]."
    join $lines \n
}

# The check line of the sizer's report.
proc sizer::stability::verdict_text {compensation} {
    set judgement [dict get $compensation judgement]
    set needs [dict get $compensation needs]
    set text [format "M13:M12 %d, Cm %d and Cc %d units: least margin %s, least clearance %s, worst PSR %s; need %.0f deg, %.0f deg, %.0f dB" \
        [dict get $compensation ratio] [dict get $compensation cm] [dict get $compensation cc] \
        [place [dict get $judgement least_pm] "%.1f deg"] [place [dict get $judgement least_clearance] "%.1f deg"] \
        [place [dict get $judgement worst_psr] "%.1f dB"] [dict get $needs pm] [dict get $needs clearance] [dict get $needs psr]]
    set ringing [dict get $compensation ringing]
    if {[dict get $ringing greatest] ne ""} {
        append text [format ", ringing at most %.4f against %.4f" [lindex [dict get $ringing greatest] 0] [dict get $needs ring]]
    }
    if {[dict get $ringing unsettled]} { append text ", [dict get $ringing unsettled] load steps unsettled" }
    if {[dict get $ringing failed]} { append text ", [dict get $ringing failed] load steps failed" }
    if {![dict get $compensation holds]} { append text " (no candidate holds; the one short by the least is drawn)" }
    return $text
}
