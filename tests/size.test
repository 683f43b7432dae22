source [file join [file dirname [info script]] common.tcl]

set cases [file join $root tests cases]
set sky130 [sizer::size::choices sky130]
set drawn [dict get [sizer::params::read [file join $root design sky130.params.tcl]] param]

proc write_choices {name text} {
    set file [file join [scratch choices_$name] $name.tcl]
    set fh [open $file w]
    puts -nonewline $fh $text
    close $fh
    return $file
}

# CHOICES FILES
test choices-missing {a missing choices file fails and names it} -body {
    sizer::size::choices sky130 [file join $cases no_such.tcl]
} -returnCodes error -match glob -result {choices file not found: *no_such.tcl}

test choices-garbled {a choices file that does not read fails} -body {
    sizer::size::choices sky130 [write_choices garbled "set choice(unit_w) \{1.0\n"]
} -returnCodes error -match glob -result {choices file * does not read*}

test choices-missing-key {a choices file without a needed key fails} -body {
    set fh [open [file join $root design sky130.tcl]]
    set text [read $fh]
    close $fh
    sizer::size::choices sky130 [write_choices nokey [regsub -line {^set choice\(unit_l\).*$} $text {}]]
} -returnCodes error -match glob -result {*has no unit_l}

test choices-not-a-number {a choice that is not a number fails} -body {
    set fh [open [file join $root design sky130.tcl]]
    set text [read $fh]
    close $fh
    sizer::size::choices sky130 [write_choices word "$text\nset choice(ib1) four\n"]
} -returnCodes error -match glob -result {*ib1 is not a number: four}

test choices-gate-net {the stage-2 cascode's gate reads as one of the nets it may take} -body {
    list [dict get $sky130 m15_gate] [dict get [sizer::size::choices ihp] m15_gate]
} -result {none nbias}

test choices-gate-unknown {a gate net other than nbias, vss or none fails} -body {
    set fh [open [file join $root design sky130.tcl]]
    set text [read $fh]
    close $fh
    sizer::size::choices sky130 [write_choices gate "$text\nset choice(m15_gate) vcp\n"]
} -returnCodes error -match glob -result {*m15_gate must be one of nbias, vss, none}

test choices-gate-missing {a choices file without the gate net fails} -body {
    set fh [open [file join $root design sky130.tcl]]
    set text [read $fh]
    close $fh
    sizer::size::choices sky130 [write_choices nogate [regsub -line {^set choice\(m15_gate\).*$} $text {}]]
} -returnCodes error -match glob -result {*m15_gate must be one of nbias, vss, none}

test choices-no-commands {a choices file can't run commands} -body {
    sizer::size::choices sky130 [write_choices exec "exec true\n"]
} -returnCodes error -match glob -result {choices file * does not read*}

test change-choice {a study changes a known choice to a number} -body {
    dict get [sizer::size::change $sky130 {ib2=2.5e-6 m12_series=2}] ib2
} -result 2.5e-6

test change-unknown {a change of a choice that does not exist fails} -body {
    sizer::size::change $sky130 {ib3=2e-6}
} -returnCodes error -result {no choice named ib3}

test change-garbled {a change without a value fails} -body {
    sizer::size::change $sky130 {ib2}
} -returnCodes error -result {a change is name=value: ib2}

test change-not-a-number {a change to a word fails} -body {
    sizer::size::change $sky130 {ib2=three}
} -returnCodes error -result {ib2 is not a number: three}

test size-nokit {size_ldo refuses an unknown kit} -body {
    exec tclsh [file join $root bin size_ldo] --kit nokit
} -returnCodes error -match glob -result {*unknown kit: nokit*}

test known-missing {a missing list of known misses fails} -body {
    sizer::size::known_misses [file join $cases no_such.unmet]
} -returnCodes error -match glob -result {list of known misses not found*}

test known-no-reason {a known miss without its reason fails} -body {
    sizer::size::known_misses [write_choices noreason "# heading\nnoise_loads\n"]
} -returnCodes error -match glob -result {*:2: a known miss needs a name and a reason*}

test known-read {names come back in order, comments left out} -body {
    sizer::size::known_misses [write_choices known "# heading\nnoise_loads  too much\nheadroom_ff_hot_M1  low tail\n"]
} -result {noise_loads headroom_ff_hot_M1}

# LIMITS JUST PAST
test headroom-short {1 mV short of VDSsat plus the margin fails} -body {
    sizer::size::headroom_ok 0.249 0.200 0.050
} -result 0

test headroom-over {1 mV over VDSsat plus the margin passes} -body {
    sizer::size::headroom_ok 0.251 0.200 0.050
} -result 1

test iq-limit-from-spec {the quiescent-current limit comes from the locked row} -body {
    sizer::limits::spec_value [file join $root signoff ldo_sky130.limits.toml] quiescent_current max
} -result 30

test iq-just-over {a quiescent current just over 30 uA fails} -body {
    list [sizer::size::iq_ok 30.001e-6 30] [sizer::size::iq_ok 29.999e-6 30]
} -result {0 1}

test spec-value-missing {a row without the key fails} -body {
    sizer::limits::spec_value [file join $root signoff ldo_sky130.limits.toml] line_regulation max
} -returnCodes error -match glob -result {*no max for the row line_regulation}

# PICKS IN BOTH ORDERS
test greatest-width-orders {the wider of the two slow corners, in both orders} -body {
    list [lindex [sizer::size::greatest {{ss_cold 1036} {ss_hot 2202}} 1] 0] \
         [lindex [sizer::size::greatest {{ss_hot 2202} {ss_cold 1036}} 1] 0]
} -result {ss_hot ss_hot}

test greatest-iq-orders {the highest quiescent current, in both orders} -body {
    list [lindex [sizer::size::greatest {{tt 0.01 20e-6} {ss_cold 0.01 26e-6}} 2] 0] \
         [lindex [sizer::size::greatest {{ss_cold 0.01 26e-6} {tt 0.01 20e-6}} 2] 0]
} -result {ss_cold ss_cold}

test least-headroom-orders {the least headroom spare, in both orders} -body {
    list [lindex [sizer::size::least {{M5 0.30} {M8 0.07}} 1] 0] \
         [lindex [sizer::size::least {{M8 0.07} {M5 0.30}} 1] 0]
} -result {M8 M8}

test least-pick-empty {a least pick from nothing fails} -body {
    sizer::size::least {} 1
} -returnCodes error -result {nothing to pick from}

test pick-empty {a pick from nothing fails} -body {
    sizer::size::greatest {} 1
} -returnCodes error -result {nothing to pick from}

test pass-width-slow-corners {MP takes the wider need of ss_cold and ss_hot} -body {
    dict get [sizer::size::pass_width sky130 $sky130 10e-3] corner
} -result ss_hot

test fingers-hand {fingers round the need up, and a whole count stays} -body {
    # 2202.3 / 5 = 440.46 -> 441; 2205 / 5 = 441 exactly; 2205.01 / 5 -> 442
    list [sizer::size::fingers 2202.3 5.0] [sizer::size::fingers 2205.0 5.0] [sizer::size::fingers 2205.01 5.0]
} -result {441 441 442}

# SECOND SIMULATIONS
# The sizer's pair at ss_cold against an operating point in which an ideal sink draws
# the predicted I13 from the M14 stack: MP must then carry the 10 mA.
test pair-ss-cold-direct {predicted I13 at ss_cold and 10 mA against a direct run} -body {
    set work [scratch pair]
    set rows [sizer::decks::pair_rows sky130 $sky130 [dict get $drawn mp_fingers] [dict get $drawn m14_w] [dict get $drawn m14_stack] $work 2]
    set row [lindex $rows [lsearch -index 1 $rows ss_cold]]
    set i13 [dict get $row i13_1]
    set dir [file join $work direct]
    sizer::spice::prepare $dir sky130 [join [list "* direct pair" [sizer::kit::models sky130 [sizer::limits::kit_corner sky130 ss_cold]] \
        ".include [file join $work pair.spice]" ".temp -40" "vin vin 0 1.7" "vout vout 0 1.5" \
        "isink gate 0 $i13" "xdut vin gate vout vin ldo_pass_sky130" ".control" "op" \
        "echo \"fig: imp = \$&i(vout)\"" ".endc" ".end"] \n]\n
    set imp [dict get [sizer::spice::figures [dict get [sizer::spice::run [list $dir]] $dir] imp] imp]
    list [near $imp 10e-3 0.03] [near [expr {$imp / $i13}] [dict get $row ratio_1] 0.03]
} -result {1 1}

# The pair noise is the square root of two times one device; a differential pair
# with an ideal tail and noiseless current sensing must agree.
test pair-noise-direct {predicted pair noise against a .noise run of the pair} -body {
    set work [scratch noise]
    set count 57
    set width [expr {$count * [dict get $sky130 unit_w]}]
    set l [dict get $sky130 unit_l]
    set predicted [expr {sqrt(2) * [sizer::decks::noise sky130 nfet $width $l 2e-6 $work 1]}]
    set point [sizer::table::lookup [sizer::table::get sky130 tt nfet $l] id_w [expr {2e-6 / $width}]]
    set dir [file join $work pair]
    sizer::spice::prepare $dir sky130 [join [list "* pair noise" [sizer::kit::models sky130 [sizer::limits::kit_corner sky130 tt]] ".temp 27" \
        "vg1 g1 0 dc 1.0 ac 1" "vg2 g2 0 dc 1.0" "itail tail 0 4u" \
        "vd1 top d1 0" "vd2 top d2 0" "vsupply top 0 [expr {0.85 + 1.0 - [dict get $point vgs]}]" \
        "x1 d1 g1 tail 0 sky130_fd_pr__nfet_01v8 W=$width L=$l" \
        "x2 d2 g2 tail 0 sky130_fd_pr__nfet_01v8 W=$width L=$l" \
        "hout out 0 vd1 1" ".control" "noise v(out) vg1 dec 20 100 100k" "setplot noise2" \
        "echo \"fig: noise = \$&inoise_total\"" ".endc" ".end"] \n]\n
    set pair [dict get [sizer::spice::figures [dict get [sizer::spice::run [list $dir]] $dir] noise] noise]
    near $predicted $pair 0.2
} -result 1

# LIMITS OF THE FLOW
test intrinsic-gain-limit {a least gm/gds just under the floor fails, just over passes} -body {
    list [sizer::size::at_least 49.99 50] [sizer::size::at_least 50.01 50]
} -result {0 1}

test budget-sink-limit {a sink just under the need fails the budget point, whatever the stage-2 gain} -body {
    list [sizer::size::budget_ok {sink 10.99e-6 need 11e-6 gain 2}] \
         [sizer::size::budget_ok {sink 11.01e-6 need 11e-6 gain 0.1}]
} -result {0 1}

# PICKS OF THE FLOW IN BOTH ORDERS
test i13-worst-orders {the I13 budget takes the least effective ratio, in both orders} -body {
    set a {corner ss_cold ratio_1 1040 i13_1 9.61e-6}
    set b {corner tt ratio_1 1193 i13_1 8.38e-6}
    list [dict get [sizer::size::i13_worst [list $a $b]] corner] \
         [dict get [sizer::size::i13_worst [list $b $a]] corner]
} -result {ss_cold ss_cold}

test gate-pole-orders {the least gate pole at 0.5 mA, in both orders} -body {
    set a {corner ff_cold pole_0 3.12e5}
    set b {corner ss_cold pole_0 8.5e5}
    list [sizer::size::gate_pole [list $a $b]] [sizer::size::gate_pole [list $b $a]]
} -result {{ff_cold 3.12e5} {ff_cold 3.12e5}}

test iq-worst-orders {the highest quiescent current of every point and load, in both orders} -body {
    set a {corner ss_cold bias high iq {18.6e-6 29.1e-6}}
    set b {corner tt bias nominal iq {13.6e-6 22.8e-6}}
    set c {corner ff_hot bias high iq {31.0e-6 28.0e-6}}
    set loads [sizer::limits::kit_loads sky130]
    list [lrange [sizer::size::iq_worst [list $a $b] $loads] 0 2] [lrange [sizer::size::iq_worst [list $b $a] $loads] 0 2] \
         [lrange [sizer::size::iq_worst [list $a $c] $loads] 0 2] [lrange [sizer::size::iq_worst [list $c $a] $loads] 0 2]
} -result {{ss_cold high 10e-3} {ss_cold high 10e-3} {ff_hot high 0.5e-3} {ff_hot high 0.5e-3}}

test headroom-least-orders {the least headroom spare of the verdicts, in both orders} -body {
    set a {M5 0.600 0.120}
    set b {M8 0.200 0.096}
    set first [lindex [sizer::size::headroom_verdicts [concat $a $b] 0.05] 1]
    set second [lindex [sizer::size::headroom_verdicts [concat $b $a] 0.05] 1]
    list [lindex $first 0] [format %.3f [lindex $first 1]] [lindex $second 0] [format %.3f [lindex $second 1]]
} -result {M8 0.054 M8 0.054}

test headroom-verdicts {a VDS 1 mV under VDSsat plus the margin fails, 1 mV over passes} -body {
    set verdicts [lindex [sizer::size::headroom_verdicts {M1 0.249 0.200 M7 0.251 0.200} 0.05] 0]
    list [lindex $verdicts 1] [lindex $verdicts 4]
} -result {0 1}

# CURRENTS BY HAND
# 4 + 2 + 2 x 2 = 10 uA of stage currents at tt. With the choices' bias budget of
# 1 + 1 uA and a factor of 1.2: 2.4 + 12 = 14.4 uA. With a simulated block of
# 1.5 uA instead: 1.5 + 12 = 13.5 uA.
set first_choices {bias_core 1e-6 bias_legs 1e-6 ib1 4e-6 ib2 2e-6 branch 2e-6}

test rest-current-hand {rest current with the budget of the bias block and with a simulated one} -body {
    list [format %.3f [expr {[sizer::size::rest_current $first_choices 1.2] * 1e6}]] \
        [format %.3f [expr {[sizer::size::rest_current $first_choices 1.2 1.5e-6] * 1e6}]]
} -result {14.400 13.500}

test bias-points {each corner takes its bias factor from the bias run, and a corner without one fails} -body {
    set spread {bias {tt {factor 0.99 block 1.5e-6} ss_cold {factor 1.05 block 1.6e-6}}}
    list [sizer::size::bias_points $spread ss_cold] [sizer::size::block_current $spread tt] \
        [catch {sizer::size::bias_points $spread ff_hot} message] $message
} -result {{simulated 1.05} 1.5e-6 1 {no bias run at ff_hot}}

test mirror-sigma-hand {the M13:M12 mirror sigma from the committed sky130 table} -body {
    # 1 um2 on both sides: pair 6.498 mV, so 6.498 mV for two single devices, times 20
    # 4 and 16 um2: 2.671 / sqrt 2 and 1.178 / sqrt 2 give 2.0642 mV, times 20
    list [format %.4f [sizer::size::mirror_sigma sky130 20 1 1]] \
         [format %.4f [sizer::size::mirror_sigma sky130 20 4 16]]
} -result {0.1300 0.0413}

test referred-hand {offset and noise of the loads referred to the input} -body {
    # 1 mV at 20 uS and 2 mV at 10 uS over gm1 of 50 uS: 0.4 mV each, 0.5657 mV;
    # as pairs of devices, twice the power: 0.8 mV
    list [format %.4f [expr {[sizer::size::referred 50e-6 {1e-3 20e-6 2e-3 10e-6}] * 1e3}]] \
         [format %.4f [expr {[sizer::size::referred 50e-6 {1e-3 20e-6 2e-3 10e-6} 2] * 1e3}]]
} -result {0.5657 0.8000}

test dc-psr-hand {DC PSR from eq. (4) to (6) at unity feedback} -body {
    # gmP 0.1 S, gdsP 12.5 mS (roP 80 ohm), amplifier 4000, A_EAdd 0.99:
    # 80 (0.0125 + 0.1 x 0.01) / (1 + 0.1 x 80 x 4000) = 1.08 / 32001
    set psr [sizer::size::dc_psr 0.1 0.0125 1.0 4000 0.99]
    list [format %.4e [dict get $psr psr]] [format %.2f [dict get $psr apdd]] [format %.2f [dict get $psr ap]]
} -result {3.3749e-05 9.00 -8.00}

test budget-point-hand {need, split and sink of one budget point follow the spread and the mirror} -body {
    # I13 9.61 uA at +3 x 5.5 % is 11.196 uA; IB2 3 uA at the low end is 2.182 uA;
    # the rest, 13 uA at tt, is 9.455 uA there, so the quiescent current is 20.65 uA
    set shapes [dict create M11 {kind nfet parallel 2 series 4} M12 {kind nfet parallel 1 series 1} \
        M13 {kind nfet parallel 17 series 1} MB2 {kind pfet parallel 11 series 4}]
    set choices [dict merge $sky130 $first_choices {ib2 3e-6 unit_w 1.0 unit_l 1.0}]
    set row {corner ss_cold i13_0 0.545e-6 i13_1 9.61e-6}
    set point [sizer::size::budget_point sky130 $choices $shapes $row {relative_0 0.096 relative_1 0.055} \
        low [expr {1 / 1.375}]]
    set low [expr {1 - 3 * [dict get $point mirror_sigma]}]
    list [format %.3f [expr {[dict get $point need] * 1e6}]] [format %.3f [expr {[dict get $point ib2] * 1e6}]] \
        [near [dict get $point i12] [expr {11.196e-6 / (17 * $low)}] 1e-3] \
        [near [expr {[dict get $point i11] + [dict get $point i12]}] [dict get $point ib2] 1e-9] \
        [near [dict get $point sink] [expr {[dict get $point ib2] * 17 * $low}] 1e-9] \
        [format %.2f [expr {[lindex [dict get $point iq] 1] * 1e6}]]
} -result {11.196 2.182 1 1 1 20.65}

# STAGE 1 AT ITS OWN DRAIN VOLTAGES
set stage1_shapes [dict create M1 {kind nfet parallel 57 series 1} MT {kind nfet parallel 16 series 4} \
    M4 {kind pfet parallel 16 series 4} M6 {kind pfet parallel 3 series 1} M8 {kind nfet parallel 1 series 1} \
    M9 {kind nfet parallel 2 series 4} M10 {kind nfet parallel 2 series 4} M11 {kind nfet parallel 2 series 4} \
    MB2 {kind pfet parallel 12 series 4}]

test stage1-currents-hand {stage-1 currents from the unit currents of the bias run} -body {
    # sources 16 x 0.25 uA, pair 16 x 0.26 uA / 2, branch the difference, IB2 12 x 0.25 uA
    set currents [sizer::size::stage1_currents $stage1_shapes {unit_p 0.25e-6 unit_n 0.26e-6 vcp 0.42 vcn 1.02}]
    lmap key {source pair branch ib2} {format %.3f [expr {[dict get $currents $key] * 1e6}]}
} -result {4.000 2.080 1.920 3.000}

test stage1-currents-branch-edge {a branch current just under zero fails, just over passes} -body {
    # M4 of 8 units against a pair of 8 units each: the branch is 8 (unit_p - unit_n)
    set shapes [dict replace $stage1_shapes M4 {kind pfet parallel 8 series 4}]
    list [catch {sizer::size::stage1_currents $shapes {unit_p 0.25e-6 unit_n 0.2501e-6}} message] $message \
        [format %.3g [dict get [sizer::size::stage1_currents $shapes {unit_p 0.25e-6 unit_n 0.2499e-6}] branch]]
} -result {1 {stage 1 has no branch current: 2e-06 A from M4 against 2e-06 A into M2} 8e-10}

test stage1-currents-missing {a bias run without the nfet unit current fails} -body {
    sizer::size::stage1_currents $stage1_shapes {unit_p 0.25e-6}
} -returnCodes error -result {the bias run gives no unit_n}

test stage1-currents-garbled {a garbled unit current fails} -body {
    sizer::size::stage1_currents $stage1_shapes {unit_p 0.25e-6x unit_n 0.26e-6}
} -returnCodes error -result {the bias run's unit_p is not a positive current: 0.25e-6x}

set stage1_nodes {vin 1.8 fold 1.54 drain10 0.256 x1 0.837 a1 0.79 tail 0.842}

test stage1-vds-hand {the VDS of each stage-1 device from its nodes} -body {
    lmap {name value} [sizer::size::stage1_vds $stage1_nodes] {format "%s %.3f" $name $value}
} -result {{M1 0.698} {M2 0.698} {M3 0.260} {M4 0.260} {M5 0.750} {M6 0.703} {M7 0.534} {M8 0.581} {M9 0.256} {M10 0.256}}

test stage1-vds-edge {x1 1 mV over the mirror drains passes, on them or 1 mV under fails} -body {
    list [format %.3f [dict get [sizer::size::stage1_vds [dict replace $stage1_nodes x1 0.257]] M8]] \
        [catch {sizer::size::stage1_vds [dict replace $stage1_nodes x1 0.256]} on] $on \
        [catch {sizer::size::stage1_vds [dict replace $stage1_nodes x1 0.255]} under] $under
} -result {0.001 1 {stage 1: M8 has a VDS of 0.000 V} 1 {stage 1: M8 has a VDS of -0.001 V}}

test stage1-vds-missing {nodes without the tail fail} -body {
    sizer::size::stage1_vds [dict remove $stage1_nodes tail]
} -returnCodes error -result {stage-1 nodes lack tail}

test stage1-vds-garbled {a garbled node fails} -body {
    sizer::size::stage1_vds [dict replace $stage1_nodes fold 1.54x]
} -returnCodes error -result {stage-1 node fold is not a number: 1.54x}

test stack-lines-hand {units in parallel and in series as the schematic draws them, both kinds} -body {
    set choices [dict merge $sky130 {unit_w 1.0 unit_l 1.0}]
    list [sizer::decks::stack_lines sky130 $choices {M9 {kind nfet parallel 2 series 2}} M9 d s rail] \
        [sizer::decks::stack_lines sky130 $choices {M6 {kind pfet parallel 3 series 1}} M6 s d rail]
} -result {{{xm1 d g n1 rail sky130_fd_pr__nfet_01v8 W=1 L=1 m=2} {xm2 n1 g s rail sky130_fd_pr__nfet_01v8 W=1 L=1 m=2}} {{xm1 d g s rail sky130_fd_pr__pfet_01v8 W=1 L=1 m=3}}}

test stack-lines-garbled {a count of units that is not whole fails} -body {
    list [catch {sizer::decks::stack_lines sky130 $sky130 {M9 {kind nfet parallel 2 series 1.5}} M9 d s rail} series] $series \
        [catch {sizer::decks::stack_lines sky130 $sky130 {M9 {kind nfet parallel 0 series 4}} M9 d s rail} parallel] $parallel
} -result {1 {M9: units series is not a whole count: 1.5} 1 {M9: units parallel is not a whole count: 0}}

test source-deck-lines {the source of a pfet is fed from the supply, of an nfet drawn to ground} -body {
    set choices [dict merge $sky130 {unit_w 1.0 unit_l 1.0}]
    set pfet [split [sizer::decks::source_deck sky130 tt $choices $stage1_shapes M6 0.42 0.84 1.92e-6] \n]
    set nfet [split [sizer::decks::source_deck sky130 tt $choices $stage1_shapes M8 1.02 0.84 1.92e-6] \n]
    list [lsearch -inline $pfet "isource *"] [lsearch -inline $pfet "vrail *"] [lsearch -inline $nfet "isource *"] \
        [lsearch -inline $nfet {echo *}]
} -result {{isource rail s 1.92e-6} {vrail rail 0 1.8} {isource s 0 1.92e-6} {echo "fig: node = $&v(s)"}}

test diode-deck-lines {a diode's current is forced into its gate} -body {
    set choices [dict merge $sky130 {unit_w 1.0 unit_l 1.0}]
    set deck [split [sizer::decks::diode_deck sky130 tt $choices $stage1_shapes M10 1.92e-6] \n]
    list [lsearch -inline $deck "isource *"] [llength [lsearch -all $deck "xm*"]] [lsearch -inline $deck {echo *}]
} -result {{isource 0 g 1.92e-6} 4 {echo "fig: node = $&v(g)"}}

test source-deck-garbled {a garbled gate and a current of zero fail} -body {
    list [catch {sizer::decks::source_deck sky130 tt $sky130 $stage1_shapes M8 1.0x 0.84 1.92e-6} gate] $gate \
        [catch {sizer::decks::diode_deck sky130 tt $sky130 $stage1_shapes M10 0} current] $current
} -result {1 {M8: the gate is not a number: 1.0x} 1 {M10: no current to force: 0}}

test stage1-nodes-no-m11-current {a load at which M11 carries no current fails} -body {
    sizer::decks::stage1_nodes sky130 tt $sky130 $stage1_shapes {pair 2e-6 branch 1.9e-6} {vcp 0.42 vcn 1.02} 1.5 \
        {0 2.9e-6 1 -1e-9} [scratch stage1_no_m11] 1
} -returnCodes error -result {M11 carries no current at 1: -1e-9}

test stage1-nodes-no-vcn {a bias run without vcn fails} -body {
    sizer::decks::stage1_nodes sky130 tt $sky130 $stage1_shapes {pair 2e-6 branch 1.9e-6} {vcp 0.42} 1.5 \
        {0 2.9e-6} [scratch stage1_no_vcn] 1
} -returnCodes error -result {the bias run gives no vcn}

test operating-at-between-steps {a device between two VDS steps is the mean of the two steps' points} -body {
    set table [sizer::table::get sky130 tt nfet 4 vds]
    set low [sizer::table::lookup [sizer::table::at_vds $table 0.25] id_w 1e-6]
    set high [sizer::table::lookup [sizer::table::at_vds $table 0.26] id_w 1e-6]
    set device [sizer::size::operating_at sky130 tt nfet 4 2.0 2e-6 0.255]
    set gm [expr {([dict get $low gm_id] + [dict get $high gm_id]) / 2 * 2e-6}]
    list [near [dict get $device gm] $gm 1e-9] \
        [near [dict get $device gds] [expr {$gm / (([dict get $low gm_gds] + [dict get $high gm_gds]) / 2)}] 1e-9] \
        [dict get $device vds]
} -result {1 1 0.255}

test operating-at-outside {a device below the table's least VDS fails} -body {
    sizer::size::operating_at sky130 tt nfet 4 2.0 2e-6 0.099
} -returnCodes error -match glob -result {point outside the table: vds = 0.099, the table spans 0.1000 to 1.8000 in *nfet_L4_vds.tbl}

# VERDICT OF SIZE_LDO
test verdict-listed {an unmet budget on the list prints as a known miss} -body {
    sizer::size::verdict sky130 {noise_loads} {noise_loads}
} -result {0 {stdout {known miss: noise_loads}}}

test verdict-not-listed {an unmet budget not on the list fails} -body {
    lindex [sizer::size::verdict sky130 {noise_loads quiescent_current} {noise_loads}] 0
} -result 1

test verdict-stale {a listed miss that is met now fails} -body {
    sizer::size::verdict sky130 {} {noise_loads} design/sky130.unmet
} -result {1 {stderr {size_ldo: noise_loads is listed in design/sky130.unmet but is met: remove it}}}

# SECOND SIMULATIONS OF STAGE 2 AND THE GATE POLE
# Stage 2 at tt with M12 at 0.5 uA of an ideal 3 uA IB2: the gate of M11 is swept
# until M12 carries that current, and gain and out2 pole come from .ac there.
test stage2-direct {predicted stage-2 gain and out2 pole against a direct run} -body {
    set shapes [dict create M11 {kind nfet parallel 2 series 4} M12 {kind nfet parallel 1 series 1} \
        M13 {kind nfet parallel 17 series 1} MB2 {kind pfet parallel 11 series 4}]
    set choices [dict merge $sky130 {unit_w 1.0 unit_l 1.0}]
    set predicted [sizer::size::stage2 sky130 tt $choices $shapes 3e-6 0.5e-6]
    set dir [scratch stage2]
    sizer::spice::prepare $dir sky130 [join [list "* stage 2 direct" [sizer::kit::models sky130 [sizer::limits::kit_corner sky130 tt]] ".temp 27" \
        "vdd vdd 0 1.8" "ib vdd out2 3u" "vgate gate 0 0.9" "vx1 x1 0 dc 0.5 ac 1" "v12 out2 d12 0" \
        "x12 d12 out2 0 0 [sizer::kit::instance sky130 nfet 1 1]" \
        "x11 out2 x1 0 0 [sizer::kit::instance sky130 nfet 2 4]" \
        "x13 gate out2 0 0 [sizer::kit::instance sky130 nfet 17 1]" \
        ".control" "dc vx1 0.2 1.0 0.5m" "meas dc bias when i(v12)=0.5u" \
        "alter vx1 dc = \$&bias" "op" "echo \"fig: i12 = \$&i(v12)\"" \
        "ac dec 50 100 1g" "let gain = mag(v(out2))" "let knee = gain\[0\] / 1.41421356" \
        "set knee = \"\$&knee\"" "meas ac pole when gain=\$knee cross=1" \
        "let flat = gain\[0\]" "echo \"fig: gain = \$&flat\"" "echo \"fig: pole = \$&pole\"" ".endc" ".end"] \n]\n
    set figures [sizer::spice::figures [dict get [sizer::spice::run [list $dir]] $dir] {i12 gain pole}]
    list [near [dict get $figures i12] 0.5e-6 0.02] [near [dict get $predicted gain] [dict get $figures gain] 0.15] \
        [near [dict get $predicted pole] [dict get $figures pole] 0.35]
} -result {1 1 1}

# The same with the cascode M15 (gate on vss) between the M11
# drain and out2: the gain is still near gm11 / gm12, since the cascode lifts the
# output resistance of the M11 side far above 1 / gm12.
test stage2-cascode-direct {predicted stage-2 gain and out2 pole with the cascode against a direct run} -body {
    set shapes [dict create M11 {kind nfet parallel 2 series 4} M12 {kind nfet parallel 1 series 1} \
        M13 {kind nfet parallel 17 series 1} MB2 {kind pfet parallel 11 series 4} M15 {kind pfet parallel 2 series 1}]
    set choices [dict merge $sky130 {unit_w 1.0 unit_l 1.0}]
    set predicted [sizer::size::stage2 sky130 tt $choices $shapes 3e-6 0.5e-6]
    set plain [sizer::size::stage2 sky130 tt $choices [dict remove $shapes M15] 3e-6 0.5e-6]
    set dir [scratch stage2_cascode]
    sizer::spice::prepare $dir sky130 [join [list "* stage 2 with its cascode, direct" [sizer::kit::models sky130 [sizer::limits::kit_corner sky130 tt]] ".temp 27" \
        "vdd vdd 0 1.8" "ib vdd d 3u" "vgate gate 0 0.9" "vx1 x1 0 dc 0.5 ac 1" "v12 out2 d12 0" \
        "x15 out2 0 d vdd [sizer::kit::instance sky130 pfet 2 1]" \
        "x12 d12 out2 0 0 [sizer::kit::instance sky130 nfet 1 1]" \
        "x11 d x1 0 0 [sizer::kit::instance sky130 nfet 2 4]" \
        "x13 gate out2 0 0 [sizer::kit::instance sky130 nfet 17 1]" \
        ".control" "dc vx1 0.2 1.0 0.5m" "meas dc bias when i(v12)=0.5u" \
        "alter vx1 dc = \$&bias" "op" "echo \"fig: i12 = \$&i(v12)\"" "echo \"fig: d = \$&v(d)\"" \
        "ac dec 50 100 1g" "let gain = mag(v(out2))" "let knee = gain\[0\] / 1.41421356" \
        "set knee = \"\$&knee\"" "meas ac pole when gain=\$knee cross=1" \
        "let flat = gain\[0\]" "echo \"fig: gain = \$&flat\"" "echo \"fig: pole = \$&pole\"" ".endc" ".end"] \n]\n
    set figures [sizer::spice::figures [dict get [sizer::spice::run [list $dir]] $dir] {i12 d gain pole}]
    list [near [dict get $figures i12] 0.5e-6 0.02] [near [dict get $predicted gain] [dict get $figures gain] 0.15] \
        [near [dict get $predicted pole] [dict get $figures pole] 0.35] \
        [expr {[dict get $predicted gain] > [dict get $plain gain]}]
} -result {1 1 1 1}

# The gate pole of the mirror run at ff_cold and 0.5 mA, against an .ac run in which
# an ideal sink draws the found I13 from the M14 stack and injects the test current.
test gate-pole-direct {predicted gate pole at ff_cold and 0.5 mA against a direct .ac run} -body {
    set work [scratch gate_pole]
    set rows [sizer::decks::pair_rows sky130 $sky130 [dict get $drawn mp_fingers] [dict get $drawn m14_w] [dict get $drawn m14_stack] $work 2]
    set row [lindex $rows [lsearch -index 1 $rows ff_cold]]
    set dir [file join $work direct]
    sizer::spice::prepare $dir sky130 [join [list "* gate pole direct" [sizer::kit::models sky130 [sizer::limits::kit_corner sky130 ff_cold]] \
        ".include [file join $work pair.spice]" ".temp -40" "vin vin 0 1.98" "vout vout 0 1.5" \
        "isink gate 0 dc [dict get $row i13_0] ac 1" "xdut vin gate vout vin ldo_pass_sky130" ".control" "op" \
        "echo \"fig: imp = \$&i(vout)\"" "ac dec 50 100 1g" "let z = mag(v(gate))" \
        "let knee = z\[0\] / 1.41421356" "set knee = \"\$&knee\"" "meas ac pole when z=\$knee cross=1" \
        "echo \"fig: pole = \$&pole\"" ".endc" ".end"] \n]\n
    set figures [sizer::spice::figures [dict get [sizer::spice::run [list $dir]] $dir] {imp pole}]
    list [near [dict get $figures imp] 0.5e-3 0.03] [near [dict get $row pole_0] [dict get $figures pole] 0.10]
} -result {1 1}
cleanupTests
