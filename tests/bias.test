source [file join [file dirname [info script]] common.tcl]

set sky130 [sizer::size::choices sky130]

# DEVICES OF THE CHOICES
test bias-names {the bias devices are the MB and MS choices, sorted} -body {
    lrange [sizer::bias::names $sky130] 0 3
} -result {MBC1 MBC2 MBC3 MBC4}

test bias-names-none {choices without a bias block fail} -body {
    sizer::bias::names [dict remove $sky130 MBR_m]
} -returnCodes error -result {the choices draw no bias block (MBR, MBP2 and MBN4 are needed)}

test bias-counts-mbr {MBR takes the sizer's series count, the others the choices'} -body {
    set counts [sizer::bias::counts $sky130 17]
    list [dict get $counts MBR_series] [dict get $counts MBN2_m] [dict get $counts MBN2_series]
} -result {17 32 2}

test bias-counts-missing {a bias device without a series count fails} -body {
    sizer::bias::counts [dict remove $sky130 MBC3_series] 16
} -returnCodes error -result {the choices give no series count for MBC3}

# SEARCH
test bias-nearest-order {the count nearest the target is picked, lower or higher, either order} -body {
    list [sizer::bias::nearest {15 2.6e-7 16 2.49e-7} 2.5e-7] [sizer::bias::nearest {16 2.49e-7 15 2.6e-7} 2.5e-7] \
        [sizer::bias::nearest {16 2.45e-7 15 2.52e-7} 2.5e-7]
} -result {16 16 15}

test bias-nearest-empty {nothing to pick from fails} -body {
    sizer::bias::nearest {} 2.5e-7
} -returnCodes error -result {no bias run to pick from}

# START-UP
test bias-started-edges {a start-up just within 1 % passes, just past it fails, either side and for the leg} -body {
    lmap entry {{started 1.009 startup 1e-13} {started 1.011 startup 1e-13} {started 0.989 startup 1e-13}
                {started 1.0 startup 2.4e-9} {started 1.0 startup 2.6e-9}} {
        sizer::bias::started $entry 2.5e-7
    }
} -result {1 0 0 1 0}

# FIGURES
set text "fig: unit_p = 2.5e-7\nfig: unit_n = 2.5e-7\nfig: block = 1.5e-6\nfig: vcp = 0.42\nfig: vcn = 1.02\nfig: nbias = 0.61\n"

test bias-figures {a bias run's figures read} -body {
    dict get [sizer::bias::figures $text test] block
} -result 1.5e-6

test bias-figures-zero {a bias run whose unit carries no current fails} -body {
    sizer::bias::figures [string map {"unit_p = 2.5e-7" "unit_p = 0"} $text] test
} -returnCodes error -result {test: unit_p is 0}

test bias-figures-missing {a bias run without vcn fails} -body {
    sizer::bias::figures [string map {"fig: vcn = 1.02\n" ""} $text] test
} -returnCodes error -result {test: figure vcn missing}

test bias-figures-no-nbias {a bias run without nbias fails, since the headroom of M11 reads it} -body {
    sizer::bias::figures [string map {"fig: nbias = 0.61\n" ""} $text] test
} -returnCodes error -result {test: figure nbias missing}

# The unit current of the bias run at tt against a second simulation: the drawn
# bias cell with an ideal 2.5 V source across an M3-sized mirror (16 units), whose
# current must be 16 times the unit current within 2 %.
test bias-unit-second {the bias run's unit current against a 16-unit mirror in a direct run} -body {
    set work [scratch bias_second]
    set series [dict get [sizer::params::read [file join $root design sky130.params.tcl]] param MBR_series]
    set unit [dict get [sizer::bias::run sky130 $sky130 $series tt $work 1] tt unit_p]
    set netlist [file join $work mbr_$series bias.spice]
    set lines [list ".include $netlist" "vin vin 0 1.8" "xdut vin 0 nbias pbias vcp vcn ldo_bias_sky130" "vd d 0 0.9"]
    set top d
    for {set index 1} {$index <= 4} {incr index} {
        set bottom [expr {$index == 4 ? "vin" : "s$index"}]
        lappend lines "xm$index $top pbias $bottom vin [sizer::kit::instance sky130 pfet 1 1] m=16"
        set top $bottom
    }
    set dir [file join $work direct]
    sizer::spice::prepare $dir sky130 [sizer::spice::deck "mirror of 16 units" sky130 \
        [sizer::limits::kit_corner sky130 tt] 0 $lines {"op" "let i = abs(i(vd))" "echo \"fig: i = $&i\""}]
    set current [dict get [sizer::spice::figures [dict get [sizer::spice::run [list $dir]] $dir] i] i]
    near $current [expr {16 * $unit}] 0.02
} -result 1

test bias-first-unit {the first unit is the device itself alone, NAME_1 in a stack, as draw.tcl names them} -body {
    list [sizer::bias::first_unit MS1 {MS1_series 1}] [sizer::bias::first_unit MS4 {MS4_series 2}]
} -result {xms1 xms4_1}

cleanupTests
