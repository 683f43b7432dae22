source [file join [file dirname [info script]] common.tcl]

# CASES OF THE REDUCTION
set cases [file join $root tests cases pex]

test pex-number {engineering suffixes, and a garbled value fails} -body {
    list [sizer::pex::number 1m] [sizer::pex::number 84.5f] [sizer::pex::number 2meg] \
        [catch {sizer::pex::number 1x}]
} -result {0.001 8.45e-14 2000000.0 1}

test pex-missing {a netlist that is not there fails} -body {
    sizer::pex::read [file join $cases none.spice]
} -returnCodes error -match glob -result "extracted netlist not found*"

test pex-garbled {a resistor without a value fails} -body {
    sizer::pex::read [file join $cases garbled.spice]
} -returnCodes error -match glob -result "*garbled element*"

test pex-unended {a subcircuit without .ends fails} -body {
    sizer::pex::read [file join $cases unended.spice]
} -returnCodes error -match glob -result "*no .ends"

# By hand: from vin, 1k in series with 2k plus 3k in parallel with 6k, 3.7273k.
test pex-ladder {the ladder reduces to its series and parallel sum, the finger keeps its areas} -body {
    set work [scratch pex_ladder]
    sizer::pex::build [file join $cases ladder.spice] [file join $work coarse.spice] 1 $work
    set network [sizer::pex::read [file join $work coarse.spice]]
    set values [dict create]
    foreach resistor [dict get $network resistors] {
        lassign $resistor name a b ohms
        dict set values [lsort [list $a $b]] [format %.2f $ohms]
    }
    list [dict get $values {vin vin_1}] [dict get $values {gate gate_1}] [dict get $values {vout vout_1}] \
        [dict size $values] [lindex [dict get $network devices] 0 3] [llength [dict get $network capacitors]]
} -result {3727.27 10.00 5.00 3 {ad=0.7 pd=5.28 as=0.9 ps=5.6 w=5 l=0.15 mult=1 m=1} 1}

test pex-groups {two clusters are found whichever way the fingers are listed} -body {
    set points {{0 0 0} {0.1 0 0.1} {1 1 1} {0.9 1 0.95}}
    set reversed [lmap group [sizer::pex::groups [lreverse $points] 2] {lsort -integer [lmap index $group {expr {3 - $index}}]}]
    list [sizer::pex::groups $points 2] [lsort $reversed]
} -result {{{0 1} {2 3}} {{0 1} {2 3}}}

test pex-groups-count {more groups than fingers fails} -body {
    sizer::pex::groups {{0 0 0}} 2
} -returnCodes error -result "2 groups of 1 fingers"

# JUDGEMENT
set whole {source 1e-3 drain 2e-3 pm_mp_deg 90.0 crossover_mp_hz 1e9}
proc verdicts {changes} {
    lmap {name met text} [sizer::pex::judge $::whole [dict merge $::whole $changes]] {set met}
}

test pex-judge-inside {figures just inside every bound, above and below} -body {
    list [verdicts {source 1.099e-3 drain 1.801e-3 pm_mp_deg 90.99 crossover_mp_hz 1.049e9}] \
        [verdicts {source 0.901e-3 drain 2.199e-3 pm_mp_deg 89.01 crossover_mp_hz 0.951e9}]
} -result {{1 1 1 1} {1 1 1 1}}

test pex-judge-outside {figures just past every bound, above and below} -body {
    list [verdicts {source 1.101e-3}] [verdicts {source 0.899e-3}] [verdicts {drain 2.201e-3}] \
        [verdicts {drain 1.799e-3}] [verdicts {pm_mp_deg 91.01}] [verdicts {pm_mp_deg 88.99}] \
        [verdicts {crossover_mp_hz 1.051e9}] [verdicts {crossover_mp_hz 0.949e9}]
} -result {{0 1 1 1} {0 1 1 1} {1 0 1 1} {1 0 1 1} {1 1 0 1} {1 1 0 1} {1 1 1 0} {1 1 1 0}}

test pex-judge-no-drop {a whole network without a drop can't be matched} -body {
    lmap {name met text} [sizer::pex::judge [dict replace $whole source 0] [dict replace $whole source 0]] {set met}
} -result {0 1 1 1}

# THE PASS CELL
# The coarse network that sign-off simulates against Magic's whole network of the
# same layout, and a copy of the coarse one with every resistance halved, which
# must fail.
set built [file join $root build pex]
set work [scratch pex_pass]
set halved [file join $work halved.spice]
set fh [open [file join $built ldo_pass_sky130.spice]]
set lines [split [read $fh] \n]
close $fh
set fh [open $halved w]
foreach line $lines {
    if {[regexp {^(r\S*) (\S+) (\S+) (\S+)$} $line -> name a b ohms]} {
        set line "$name $a $b [expr {$ohms / 2.0}]"
    }
    puts $fh $line
}
close $fh
set measured [sizer::pex::measure sky130 [file join $root build netlist sim ldo_sky130.spice] \
    [dict create whole [file join $built ldo_pass_sky130.whole.spice] coarse [file join $built ldo_pass_sky130.spice] \
        halved $halved] $work [sizer::spice::cores]]
puts "pass cell, whole network: [dict get $measured whole]"
puts "pass cell, coarse network: [dict get $measured coarse]"

test pex-pass-coarse {the coarse pass network holds every comparison with the whole one} -body {
    set failed {}
    foreach {name met text} [sizer::pex::judge [dict get $measured whole] [dict get $measured coarse]] {
        if {!$met} { lappend failed $text }
    }
    set failed
} -result {}

test pex-pass-halved {the coarse network with its resistances halved fails on both spine drops} -body {
    set failed [lmap {name met text} [sizer::pex::judge [dict get $measured whole] [dict get $measured halved]] {
        if {$met} continue
        set name
    }]
    list [expr {"source_drop" in $failed}] [expr {"drain_drop" in $failed}]
} -result {1 1}

test pex-pass-counts {every finger of the whole network is in the coarse one} -body {
    list [dict get $measured whole fingers] [dict get $measured coarse fingers]
} -result {441 441}

test pex-pass-missing {a pass network that is not there fails} -body {
    sizer::pex::measure sky130 [file join $root build netlist sim ldo_sky130.spice] \
        [dict create none [file join $work none.spice]] [file join $work none] 1
} -returnCodes error -match glob -result "*not found*"

cleanupTests
