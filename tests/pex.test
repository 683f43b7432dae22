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

test pex-zero {a capacitor of 0 is left out, a resistor of 0 fails} -body {
    set work [scratch pex_zero]
    set lines {".subckt cell vin gate vout" "x1 vout gate vin vin sky130_fd_pr__pfet_01v8 w=5 l=0.15"
        "r1 vin na 1k" "c1 na vout 0" "c2 na gate 1f" ".ends"}
    set fh [open [file join $work zero_c.spice] w]
    puts $fh [join $lines \n]
    close $fh
    set fh [open [file join $work zero_r.spice] w]
    puts $fh [join [lreplace $lines 2 2 "r1 vin na 0"] \n]
    close $fh
    list [lmap capacitor [dict get [sizer::pex::read [file join $work zero_c.spice]] capacitors] {lindex $capacitor 0}] \
        [catch {sizer::pex::read [file join $work zero_r.spice]} message] [string match "*garbled element*" $message]
} -result {c2 1 1}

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

# The spine drops of the ladder's one finger from a run's printed voltages; a gate
# off the rails, or one just past either rail, is no figure.
proc drop_output {gate} {
    return "vin = 1.8\nvout = 1.5\ngate = $gate\nxpass.n1 = 1.79\nxpass.d1 = 1.51\n"
}
test pex-drops-hand {drops from the printed voltages, a gate on either rail still read} -body {
    lmap gate {0.0 0.9 1.8} {
        set drops [sizer::pex::drops sky130 [file join $cases ladder.spice] [drop_output $gate]]
        format "%.3f %.3f" [dict get $drops source] [dict get $drops drain]
    }
} -result {{0.010 0.010} {0.010 0.010} {0.010 0.010}}

test pex-drops-off-rails {a gate just under 0 V or just over vin fails} -body {
    lmap gate {-0.001 1.801 -945} {
        catch {sizer::pex::drops sky130 [file join $cases ladder.spice] [drop_output $gate]} message
        string match "*outside 0 V to vin*" $message
    }
} -result {1 1 1}

# Devices drawn in parallel beside the pass device: two pairs, each with one device
# written the other way round, and a single device, which stays as it is.
test pex-parallel {each pair is one set, faced one way, and the single device is left} -body {
    set network [sizer::pex::read [file join $cases parallel.spice]]
    set net [sizer::pex::nets [dict get $network resistors]]
    lsort [lmap members [sizer::pex::parallel $network $net {0}] {
        lmap member $members {
            set found [sizer::pex::net_of $net [lindex $member 1]]
            list [lindex $member 0] [lindex {vin gate mid.a} [lsearch [lmap node {vin gate mid.a} {sizer::pex::net_of $net $node}] $found]]
        }
    }]
} -result {{{1 mid.a} {2 mid.a}} {{3 gate} {4 gate}}}

test pex-parallel-coarse {the coarse network joins each set into one device of its count} -body {
    set work [scratch pex_parallel]
    lassign [sizer::pex::build [file join $cases parallel.spice] [file join $work coarse.spice] 1 $work] devices
    set network [sizer::pex::read [file join $work coarse.spice]]
    list $devices [lsort [lmap device [dict get $network devices] {regexp -inline {m=\d+} [lindex $device 3]}]]
} -result {4 {{} m=1 m=2 m=2}}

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
