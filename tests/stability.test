source [file join [file dirname [info script]] common.tcl]

proc record {count bench args} {
    dict create count $count corner tt bench $bench iload 0.5e-3 cload 1e-10 {*}$args
}

# COUNTS
test stability-counts {the counts run from the least to the most in steps} -body {
    sizer::stability::counts {cc_least 2 cc_most 9 cc_step 3}
} -result {2 5 8}

test stability-counts-fraction {a count that is not whole fails} -body {
    sizer::stability::counts {cc_least 2.5 cc_most 9 cc_step 3}
} -returnCodes error -match glob -result {the Cc counts run from a whole cc_least*}

test stability-counts-empty {a most below the least fails} -body {
    sizer::stability::counts {cc_least 8 cc_most 4 cc_step 2}
} -returnCodes error -match glob -result {the Cc counts run*}

# FIGURES
test stability-figures {meas and echo lines give their values} -body {
    sizer::stability::figures "crossover_hz        =  7.54e+05\npm_deg = 87.9\nother = 1" {pm_deg crossover_hz} run
} -result {crossover_hz 7.54e+05 pm_deg 87.9}

test stability-figures-missing {a figure that is not printed fails} -body {
    sizer::stability::figures "pm_deg = 87.9" {pm_deg crossover_hz} run
} -returnCodes error -result {run: figure crossover_hz missing}

test stability-figures-empty {an empty value, as echo prints after a failed meas, fails} -body {
    sizer::stability::figures "pm_deg = " {pm_deg} run
} -returnCodes error -result {run: garbled figure line: pm_deg = }

test stability-figures-error {an ngspice error fails the run} -body {
    sizer::stability::figures "Error: Transient op failed, timestep too small\npm_deg = 60" {pm_deg} run
} -returnCodes error -match glob -result {run: ngspice error:*}

# DECKS
test stability-deck-order {the row's values follow the bench's own defaults, with vdd and vref of the corner} -setup {
    set dir [scratch stability_deck]
    set fh [open [file join $dir bench.spice] w]
    puts $fh "** title\nxdut vin vout vout vref 0 ldo_sky130\n.param iload=0.5m cload=100p\n.control\nop\n.endc\n.end"
    close $fh
} -body {
    set corner [sizer::limits::kit_corner sky130 ss_cold]
    set lines [split [sizer::stability::deck sky130 $corner [file join $dir bench.spice] netlist.spice {iload 10e-3 cload 1e-11}] \n]
    set defaults [lsearch $lines ".param iload=0.5m cload=100p"]
    set row [lsearch $lines ".param iload=10e-3"]
    list [lindex $lines 0] [expr {$row > $defaults}] [lsearch -inline $lines ".param vdd=*"] \
        [lsearch -inline $lines ".param vref=*"] [lsearch -inline $lines ".param cload=*"] [lindex $lines end-1] \
        [expr {[lsearch $lines ".include netlist.spice"] < $defaults}]
} -result {{* bench at ss_cold} 1 {.param vdd=1.7} {.param vref=1.5} {.param cload=1e-11} .end 1}

test stability-deck-end {a bench that does not end with .end fails} -setup {
    set dir [scratch stability_deck_end]
    set fh [open [file join $dir bench.spice] w]
    puts $fh "** title\n.control\nop\n.endc"
    close $fh
} -body {
    sizer::stability::deck sky130 [sizer::limits::kit_corner sky130 tt] [file join $dir bench.spice] n.spice {}
} -returnCodes error -match glob -result {*does not end with .end}

test stability-low-cap {the sweep's corners carry the kit's lowest MIM, ff corners too} -body {
    list [dict get [sizer::stability::low_cap sky130 [sizer::limits::kit_corner sky130 ff_hot]] cap] \
        [dict get [sizer::stability::low_cap ihp [sizer::limits::kit_corner ihp ff_hot]] cap] \
        [dict get [sizer::stability::low_cap ihp [sizer::limits::kit_corner ihp tt]] cap]
} -result {low bcs bcs}

# CHOICE
test stability-choose {the least count that holds both measures, records in either order} -body {
    set good [list [record 4 loopgain pm 60 ratio 0.01] [record 8 loopgain pm 70 ratio 0.001]]
    list [sizer::stability::choose $good 50 0.033] [sizer::stability::choose [lreverse $good] 50 0.033]
} -result {4 4}

test stability-choose-pm {a phase margin just under the bound fails its count} -body {
    sizer::stability::choose [list [record 4 loopgain pm 49.9 ratio 0.01] [record 8 loopgain pm 50.1 ratio 0.01]] 50 0.033
} -result 8

test stability-choose-ratio {a ringing ratio just over the bound fails its count} -body {
    sizer::stability::choose [list [record 4 loopgain pm 60 ratio 0.0331] [record 8 loopgain pm 60 ratio 0.0329]] 50 0.033
} -result 8

test stability-choose-unsettled {a ringing record that did not settle fails its count, and none left gives ""} -body {
    sizer::stability::choose [list [record 4 loopgain pm 89 unsettled 0.3]] 50 0.033
} -result {}

test stability-choose-failed {a run without an operating point fails its count} -body {
    sizer::stability::choose [list [record 4 loopgain failed "no operating point"] [record 8 loopgain pm 60 ratio 0.01]] 50 0.033
} -result 8

test stability-choose-psr {a PSR record does not decide the count} -body {
    sizer::stability::choose [list [record 4 psr psr -20] [record 4 loopgain pm 60 ratio 0.01]] 50 0.033
} -result 4

test stability-table-failed {a failed run shows in its cells} -body {
    lrange [split [sizer::stability::table [list [record 4 loopgain failed "no operating point"] \
        [record 8 loopgain failed "loopgain.txt not found"]]] \n] 2 3
} -result {{| 4 | tt | no op | no op |  |} {| 8 | tt | failed | failed |  |}}

# RECORD FILE
test stability-save-load {records read back as written} -setup {
    set dir [scratch stability_file]
} -body {
    set records [list [record 4 loopgain pm 60 unsettled 0.3] [record 4 psr psr -50]]
    sizer::stability::save [file join $dir s.txt] "a test" $records
    expr {[sizer::stability::load [file join $dir s.txt]] eq $records}
} -result 1

test stability-load-garbled {a line that is no record fails} -setup {
    set dir [scratch stability_garbled]
    set fh [open [file join $dir s.txt] w]
    puts $fh "count 4 bench"
    close $fh
} -body {
    sizer::stability::load [file join $dir s.txt]
} -returnCodes error -match glob -result {*s.txt:1: garbled record: count 4 bench}

test stability-load-missing {a missing record file fails} -body {
    sizer::stability::load [file join $root build tests no_such_stability.txt]
} -returnCodes error -match glob -result {no record of the Cc sweep:*}

# SUMMARY
test stability-extreme-orders {the least and the greatest, in either order} -body {
    set pairs {{50 a} {40 b}}
    list [sizer::stability::extreme $pairs least %g] [sizer::stability::extreme [lreverse $pairs] least %g] \
        [sizer::stability::extreme $pairs greatest %g] [sizer::stability::extreme [lreverse $pairs] greatest %g]
} -result {{40 (b)} {40 (b)} {50 (a)} {50 (a)}}

test stability-summary {one line a count, with the unsettled points counted} -body {
    sizer::stability::summary [list [record 4 loopgain pm 60 unsettled 0.3] \
        [record 4 loopgain pm 70 ratio 0.02] [dict create count 4 corner ss_cold bench psr iload 10e-3 cload 1e-10 psr -50]]
} -result {{   4 units: least phase margin 60.0 deg (tt 100 pF), ringing unsettled at 1 of 2 points, greatest settled ringing ratio 0.0200 (tt 100 pF), worst PSR at 10 kHz -50.0 dB (ss_cold)}}

cleanupTests
