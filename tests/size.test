source [file join [file dirname [info script]] common.tcl]

set cases [file join $root tests cases]
set sky130 [sizer::size::choices sky130]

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

test choices-no-commands {a choices file can't run commands} -body {
    sizer::size::choices sky130 [write_choices exec "exec true\n"]
} -returnCodes error -match glob -result {choices file * does not read*}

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

test pick-empty {a pick from nothing fails} -body {
    sizer::size::greatest {} 1
} -returnCodes error -result {nothing to pick from}

test pass-width-slow-corners {MP takes the wider need of ss_cold and ss_hot} -body {
    set pass [sizer::size::pass_width sky130 $sky130 10e-3]
    list [dict get $pass corner] [expr {[dict get $pass width] >= [dict get $pass need]}] \
         [expr {[dict get $pass width] - [dict get $pass need] < [dict get $sky130 mp_finger_w]}]
} -result {ss_hot 1 1}

test pass-width-drawn {the drawn MP has the sizer's finger count} -body {
    expr {[dict get [sizer::size::pass_width sky130 $sky130 10e-3] fingers] == [dict get $sky130 mp_fingers]}
} -result 1

test m14-drawn {the drawn M14 width is the sizer's, within one grid step} -body {
    lassign [sizer::size::m14_width sky130 $sky130 [dict get $sky130 mp_fingers] [scratch m14] 2] width
    expr {abs($width - [dict get $sky130 m14_w]) <= 0.01 + 1e-9}
} -result 1

# SECOND SIMULATIONS
# The sizer's pair at ss_cold against an operating point in which an ideal sink draws
# the predicted I13 from the M14 stack: MP must then carry the 10 mA.
test pair-ss-cold-direct {predicted I13 at ss_cold and 10 mA against a direct run} -body {
    set work [scratch pair]
    set rows [sizer::size::pair_rows sky130 $sky130 [dict get $sky130 mp_fingers] [dict get $sky130 m14_w] $work 2]
    set row [lindex $rows [lsearch -index 1 $rows ss_cold]]
    set i13 [dict get $row i13_1]
    set dir [file join $work direct]
    sizer::spice::prepare $dir sky130 [join [list "* direct pair" [sizer::kit::models sky130 ss] \
        ".include [file join $work pair.spice]" ".temp -40" "vin vin 0 1.7" "vout vout 0 1.5" \
        "isink gate 0 $i13" "xdut vin gate vout ldo_pass_sky130" ".control" "op" \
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
    set predicted [expr {sqrt(2) * [sizer::size::noise sky130 nfet $width $l 2e-6 $work 1]}]
    set point [sizer::table::lookup [sizer::table::get sky130 tt nfet $l] id_w [expr {2e-6 / $width}]]
    set dir [file join $work pair]
    sizer::spice::prepare $dir sky130 [join [list "* pair noise" [sizer::kit::models sky130 tt] ".temp 27" \
        "vg1 g1 0 dc 1.0 ac 1" "vg2 g2 0 dc 1.0" "itail tail 0 4u" \
        "vd1 top d1 0" "vd2 top d2 0" "vsupply top 0 [expr {0.85 + 1.0 - [dict get $point vgs]}]" \
        "x1 d1 g1 tail 0 sky130_fd_pr__nfet_01v8 W=$width L=$l" \
        "x2 d2 g2 tail 0 sky130_fd_pr__nfet_01v8 W=$width L=$l" \
        "hout out 0 vd1 1" ".control" "noise v(out) vg1 dec 20 100 100k" "setplot noise2" \
        "echo \"fig: noise = \$&inoise_total\"" ".endc" ".end"] \n]\n
    set pair [dict get [sizer::spice::figures [dict get [sizer::spice::run [list $dir]] $dir] noise] noise]
    near $predicted $pair 0.2
} -result 1

cleanupTests
