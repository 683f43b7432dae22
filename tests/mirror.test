source [file join [file dirname [info script]] common.tcl]

set netlist [file join $root build netlist sim ldo_pass_sky130.spice]
set tt [sizer::limits::kit_corner sky130 tt]

# INPUTS THAT MUST FAIL
test mirror-missing-netlist {a missing netlist stops the run} -body {
    exec tclsh [file join $root bin mirror_run] --netlist [file join $root build no_such.spice] --out [scratch missing]
} -returnCodes error -match glob -result {*netlist not found*}

test mirror-garbled-line {a garbled figure line is refused} -body {
    sizer::pass::mirror_row sky130 tt "fig: imp_0 = 5e-4\nfig: i13_0 = 0.45u0\n"
} -returnCodes error -match glob -result {*garbled figure line*}

test mirror-missing-figure {a run that printed too few figures is refused} -body {
    sizer::pass::mirror_row sky130 tt "fig: imp_0 = 5e-4\nfig: i13_0 = 4.5e-7\n"
} -returnCodes error -match glob -result {*missing*}

test mirror-simulator-error {an ngspice error line is refused} -body {
    sizer::spice::figures "Error: no such vector i(vout)\nfig: imp_0 = 5e-4\n" imp_0
} -returnCodes error -match glob -result {*ngspice error*}

test mirror-nan {a figure of nan is refused} -body {
    sizer::spice::figures "fig: imp_0 = nan\n" imp_0
} -returnCodes error -match glob -result {*garbled*}

test mirror-wrong-current {a run whose MP current missed the load is refused} -body {
    set text ""
    foreach index {0 1} imp {5.2e-4 1e-2} {
        append text "fig: imp_$index = $imp\nfig: i13_$index = 1e-6\nfig: vsg_$index = 1\nfig: vdsat_$index = 0.2\nfig: gmp_$index = 0.1\nfig: gdsp_$index = 0.01\nfig: g14_$index = 1e-5\nfig: pole_$index = 5e5\n"
    }
    sizer::pass::mirror_row sky130 tt $text
} -returnCodes error -match glob -result {*not 0.5e-3 A*}

# CURRENT MATCH
# The run's MP current must lie within 1 % of each load.
proc mirror_text {imp_0 imp_1 {i13_0 5e-7} {i13_1 1e-5}} {
    set text ""
    foreach index {0 1} imp [list $imp_0 $imp_1] i13 [list $i13_0 $i13_1] {
        append text "fig: imp_$index = $imp\nfig: i13_$index = $i13\nfig: vsg_$index = 1\nfig: vdsat_$index = 0.2\nfig: gmp_$index = 0.1\nfig: gdsp_$index = 0.01\nfig: g14_$index = 1e-5\nfig: pole_$index = 5e5\n"
    }
    return $text
}

test mirror-light-over {1.1 % over 0.5 mA is refused} -body {
    sizer::pass::mirror_row sky130 tt [mirror_text 5.055e-4 10e-3]
} -returnCodes error -result {mirror run tt: MP carries 5.055e-4 A, not 0.5e-3 A}

test mirror-light-under {1.1 % under 0.5 mA is refused} -body {
    sizer::pass::mirror_row sky130 tt [mirror_text 4.945e-4 10e-3]
} -returnCodes error -result {mirror run tt: MP carries 4.945e-4 A, not 0.5e-3 A}

test mirror-heavy-over {1.1 % over 10 mA is refused} -body {
    sizer::pass::mirror_row sky130 tt [mirror_text 5e-4 10.11e-3]
} -returnCodes error -result {mirror run tt: MP carries 10.11e-3 A, not 10e-3 A}

test mirror-heavy-under {1.1 % under 10 mA is refused} -body {
    sizer::pass::mirror_row sky130 tt [mirror_text 5e-4 9.89e-3]
} -returnCodes error -result {mirror run tt: MP carries 9.89e-3 A, not 10e-3 A}

test mirror-within-one-way {0.9 % over 0.5 mA and 0.9 % under 10 mA pass} -body {
    # 5.045e-4 / 5e-7 = 1009, 9.91e-3 / 1e-5 = 991
    set row [sizer::pass::mirror_row sky130 tt [mirror_text 5.045e-4 9.91e-3]]
    list [format %.1f [dict get $row ratio_0]] [format %.1f [dict get $row ratio_1]]
} -result {1009.0 991.0}

test mirror-within-other-way {0.9 % under 0.5 mA and 0.9 % over 10 mA pass} -body {
    # 4.955e-4 / 5e-7 = 991, 10.09e-3 / 1e-5 = 1009
    set row [sizer::pass::mirror_row sky130 tt [mirror_text 4.955e-4 10.09e-3]]
    list [format %.1f [dict get $row ratio_0]] [format %.1f [dict get $row ratio_1]]
} -result {991.0 1009.0}

test mirror-zero-i13-light {an I13 of zero at 0.5 mA is refused} -body {
    sizer::pass::mirror_row sky130 tt [mirror_text 5e-4 10e-3 0 1e-5]
} -returnCodes error -result {mirror run tt: I13 is 0 A at 0.5e-3 A}

test mirror-zero-i13-heavy {an I13 of zero at 10 mA is refused} -body {
    sizer::pass::mirror_row sky130 tt [mirror_text 5e-4 10e-3 5e-7 0.0]
} -returnCodes error -result {mirror run tt: I13 is 0.0 A at 10e-3 A}

test mirror-zero-pole {a gate pole of zero from the .ac run is refused} -body {
    sizer::pass::mirror_row sky130 tt [string map {"pole_1 = 5e5" "pole_1 = 0"} [mirror_text 5e-4 10e-3]]
} -returnCodes error -result {mirror run tt: pole is 0 at 10e-3 A}

test mirror-milliamps {load currents print in mA as the reports name them} -body {
    lmap load [concat [sizer::limits::kit_loads sky130] 1.25e-3] { sizer::pass::milliamps $load }
} -result {0.5 10 1.25}

# SAMPLES
test mirror-sample-garbled {a mismatch sample with a value missing is refused} -body {
    sizer::pass::mismatch_samples "fig: sample = 8.1e-06 4.5e-07\nfig: sample = 8.3e-06\n" test
} -returnCodes error -match glob -result {*garbled figure line: fig: sample = 8.3e-06}

test mirror-sample-read {mismatch samples read back in order} -body {
    sizer::pass::mismatch_samples "noise\nfig: sample = 8.1e-06 4.5e-07\nfig: sample = 8.3e-06 4.4e-07\n" test
} -result {{8.1e-06 4.5e-07} {8.3e-06 4.4e-07}}

test mirror-samples-none {a run that printed no samples is refused} -body {
    sizer::pass::mismatch_samples "noise\n" test
} -returnCodes error -result {test: no samples}

test mirror-sample-zero {a sample with no current is refused} -body {
    sizer::pass::mismatch_samples "fig: sample = 8.1e-06 4.5e-07\nfig: sample = 8.3e-06 0\n" test
} -returnCodes error -result {test: a sample without current: 8.3e-06 0}

test mirror-spread-empty {no samples give no spread} -body {
    sizer::pass::spread {}
} -returnCodes error -result {too few samples for a sigma: 0}

test mirror-spread-one {one sample gives no spread} -body {
    sizer::pass::spread {{8.1e-06 4.5e-07}}
} -returnCodes error -result {too few samples for a sigma: 1}

test mirror-spread-hand {mean and sigma of three samples} -body {
    # 1, 2, 3: mean 2, sample sigma 1
    set spread [sizer::pass::spread {{1 10} {2 20} {3 30}}]
    list [dict get $spread mean_0] [dict get $spread sigma_0] [dict get $spread sigma_1]
} -result {2.0 1.0 10.0}

# WORST CORNER
test mirror-worst-order-a {the lowest ratio is the worst, first in the list} -body {
    dict get [sizer::pass::worst {{corner a ratio_1 900} {corner b ratio_1 1100}} ratio_1 min] corner
} -result a

test mirror-worst-order-b {the lowest ratio is the worst, last in the list} -body {
    dict get [sizer::pass::worst {{corner b ratio_1 1100} {corner a ratio_1 900}} ratio_1 min] corner
} -result a

test mirror-greatest-both-orders {the greatest pick in both orders} -body {
    list [dict get [sizer::pass::worst {{corner a x 2} {corner b x 3}} x max] corner] \
         [dict get [sizer::pass::worst {{corner b x 3} {corner a x 2}} x max] corner]
} -result {b b}

test mirror-worst-empty {no rows is an error} -body {
    sizer::pass::worst {} ratio_1
} -returnCodes error -match glob -result {no rows*}

# EDGE OF SATURATION
test edge-width-hand {width from two points around VDSsat = 0.2 V} -body {
    # 5 um finger: 20 uA at VDSsat 0.18 V and 30 uA at 0.22 V gives 25 uA, 5 uA/um, 2000 um
    lassign [sizer::pass::edge_width {{0.70 20e-6 0.18} {0.74 30e-6 0.22}} 5.0 10e-3] width vsg
    list [format %.1f $width] [format %.3f $vsg]
} -result {2000.0 0.720}

test edge-width-no-crossing {a sweep that never reaches 0.2 V fails} -body {
    sizer::pass::edge_width {{0.7 20e-6 0.10} {0.8 30e-6 0.15}} 5.0 10e-3
} -returnCodes error -match glob -result {*never crosses*}

# SECOND SIMULATION
# The mirror run's ratio at tt and 10 mA against an operating point in which an
# ideal sink draws the found I13 from the diode and MP drives a held vout, and
# against MP and the M14 stack built from the design choices rather than the netlist,
# at the run's gate voltage.
test mirror-ratio-direct {effective ratio at tt against two direct operating points} -body {
    set dir [scratch mirror_tt]
    sizer::spice::prepare $dir sky130 [sizer::pass::mirror_deck sky130 $tt $netlist 1.5]
    set row [sizer::pass::mirror_row sky130 tt [dict get [sizer::spice::run [list $dir]] $dir]]
    set i13 [dict get $row i13_1]

    set direct [scratch mirror_direct]
    set deck [join [list "* direct operating point" [sizer::kit::models sky130 $tt] \
        ".include $netlist" ".temp 27" "vin vin 0 1.8" "vout vout 0 1.5" \
        "isink gate 0 $i13" "xdut vin gate vout vin ldo_pass_sky130" \
        ".control" "op" "echo \"fig: imp = \$&i(vout)\"" ".endc" ".end"] \n]
    sizer::spice::prepare $direct sky130 $deck\n
    set imp [dict get [sizer::spice::figures [dict get [sizer::spice::run [list $direct]] $direct] imp] imp]
    set ratio [expr {$imp / $i13}]

    set choices [dict get [sizer::params::read [file join $root design sky130.params.tcl]] param]
    set l [dict get $choices mp_l]
    set stack [expr {int([dict get $choices m14_stack])}]
    set lines [list "* MP and M14 from the parameter file" [sizer::kit::models sky130 $tt] ".temp 27" \
        "vin vin 0 1.8" "vout vout 0 1.5" "vgate gate 0 [expr {1.8 - [dict get $row vsg_1]}]" \
        "xmp vout gate vin vin [sizer::kit::instance sky130 pfet [dict get $choices mp_finger_w] $l] m=[dict get $choices mp_fingers]"]
    set top vin
    for {set index 0} {$index < $stack} {incr index} {
        set bottom [expr {$index == $stack - 1 ? "gate" : "stack$index"}]
        lappend lines "x14_$index $bottom gate $top vin [sizer::kit::instance sky130 pfet [dict get $choices m14_w] $l]"
        set top $bottom
    }
    lappend lines ".control" "op" "echo \"fig: imp = \$&i(vout)\"" "echo \"fig: i13 = \$&i(vgate)\"" ".endc" ".end"
    set drawn [scratch mirror_drawn]
    sizer::spice::prepare $drawn sky130 [join $lines \n]\n
    set figures [sizer::spice::figures [dict get [sizer::spice::run [list $drawn]] $drawn] {imp i13}]
    set built [expr {[dict get $figures imp] / [dict get $figures i13]}]
    list [near $ratio [dict get $row ratio_1] 0.02] [near $built [dict get $row ratio_1] 0.02]
} -result {1 1}

cleanupTests
