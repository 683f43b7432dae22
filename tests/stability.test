source [file join [file dirname [info script]] common.tcl]

proc record {cc bench args} {
    dict create m13 6 n12 2 cm 12 cc $cc corner tt bench $bench iload 0.5e-3 cload 1e-10 {*}$args
}

set needs {pm 50 clearance 25 psr -41 ring 0.033}

# A made-up regulator for the search: the margins rise and PSR falls with Cc. The
# margins hold from Cc $from at a Cm in $good, and PSR holds up to Cc $psr.
proc fake {from good psr cm cc} {
    lappend ::asked [list $cm $cc]
    set margins [expr {$cm in $good && $cc >= $from}]
    dict create margins $margins psr [expr {$cc <= $psr}] short [expr {$margins ? 1.0 : ($cc - $from) - $cm / 100.0}] \
        failed 0 least_pm "" least_clearance "" worst_psr ""
}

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

# NEEDS
test stability-needs {the rows' limits with the margins of the choices} -body {
    set own [sizer::stability::needs sky130 {stability_margin 5 clearance_margin 4 psr_margin 1}]
    list [dict get $own pm] [dict get $own clearance] [dict get $own psr] [format %.4f [dict get $own ring]]
} -result {50 24 -41 0.0328}

test stability-points {every load of both phase-margin rows, light loads first} -body {
    sizer::stability::points sky130
} -result {{0.5e-3 100e-12} {0.5e-3 10e-12} {1e-3 100e-12} {1e-3 10e-12} {3e-3 100e-12} {3e-3 10e-12} {10e-3 100e-12} {10e-3 10e-12}}

test stability-high-cap {the PSR runs carry the kit's highest MIM} -body {
    list [dict get [sizer::stability::high_cap sky130 [sizer::limits::kit_corner sky130 ss_cold]] cap] \
        [dict get [sizer::stability::high_cap ihp [sizer::limits::kit_corner ihp tt]] cap]
} -result {high wcs}

# JUDGEMENT
test stability-judge-holds {margins and PSR at their needs hold, records in either order} -body {
    set records [list [record 16 loopgain pm 50 clearance 26] [record 16 loopgain pm 60 clearance 25] \
        [record 16 psr psr -41 corner ss_hot] [record 16 psr psr -50]]
    set one [sizer::stability::judge $records $needs]
    set two [sizer::stability::judge [lreverse $records] $needs]
    list [dict get $one margins] [dict get $one psr] [dict get $one short] [lindex [dict get $one least_pm] 0] \
        [lindex [dict get $one least_clearance] 0] [dict get $one worst_psr] [expr {$one eq $two}]
} -result {1 1 0 50 25 {-41 ss_hot} 1}

test stability-judge-pm {a phase margin just under its need fails the margins, and short says by how much} -body {
    set judgement [sizer::stability::judge [list [record 16 loopgain pm 49.9 clearance 40]] $needs]
    list [dict get $judgement margins] [format %.1f [dict get $judgement short]]
} -result {0 -0.1}

test stability-judge-clearance {a clearance just under its need fails the margins} -body {
    dict get [sizer::stability::judge [list [record 16 loopgain pm 70 clearance 24.9]] $needs] margins
} -result 0

test stability-judge-psr {a PSR just over its need fails, at whichever corner} -body {
    set records [list [record 16 psr psr -40.9 corner ss_hot] [record 16 psr psr -60]]
    list [dict get [sizer::stability::judge $records $needs] psr] [dict get [sizer::stability::judge [lreverse $records] $needs] worst_psr]
} -result {0 {-40.9 ss_hot}}

test stability-judge-failed {a run without a figure holds nothing} -body {
    set judgement [sizer::stability::judge [list [record 16 loopgain pm 70 clearance 40] \
        [record 16 loopgain failed "no operating point"] [record 16 psr psr -60]] $needs]
    list [dict get $judgement margins] [dict get $judgement psr] [dict get $judgement failed]
} -result {0 0 1}

test stability-judge-empty {no records hold nothing} -body {
    set judgement [sizer::stability::judge {} $needs]
    list [dict get $judgement margins] [dict get $judgement psr] [dict get $judgement short]
} -result {0 0 {}}

# SEARCH
test stability-most-holding {the most count whose PSR holds, by bisection} -body {
    list [sizer::stability::most_holding 4 32 {apply {cc {expr {$cc <= 17}}}}] \
        [sizer::stability::most_holding 4 32 {apply {cc {expr {$cc <= 40}}}}] \
        [sizer::stability::most_holding 4 32 {apply {cc {expr {$cc <= 3}}}}] \
        [sizer::stability::most_holding 4 32 {apply {cc {expr {$cc <= 4}}}}]
} -result {17 32 3 4}

test stability-search-least {the least Cc that holds at the least Cm that holds, and no Cm that can't beat its area} -body {
    set ::asked {}
    set result [sizer::stability::search {4 8 12 16} 4 32 {apply {cm {return 20}}} {fake 11 {8 12 16} 20}]
    list [lindex $result 0] [lsort -integer -unique [lmap entry $::asked {lindex $entry 0}]]
} -result {{8 11} {4 8 12}}

test stability-search-psr {a Cm whose least Cc for the margins is past the PSR bound gives no pick} -body {
    set ::asked {}
    lindex [sizer::stability::search {4 8} 4 32 {apply {cm {return 10}}} {fake 11 {4 8} 10}] 0
} -result {}

test stability-search-no-psr {no Cc whose PSR holds leaves every Cm untried} -body {
    set ::asked {}
    list [sizer::stability::search {4 8} 4 32 {apply {cm {return 3}}} {fake 4 {4 8} 3}] $::asked
} -result {{{} {}} {}}

test stability-fallback {the candidate short by the least whose PSR holds, in either order} -body {
    set a [list 8 20 {short -1.0 psr 1}]
    set b [list 4 30 {short -0.5 psr 0}]
    set c [list 12 20 {short -3.0 psr 1}]
    list [lindex [list $a $b $c] [sizer::stability::fallback [list $a $b $c]]] \
        [lindex [list $c $b $a] [sizer::stability::fallback [list $c $b $a]]]
} -result {{8 20 {short -1.0 psr 1}} {8 20 {short -1.0 psr 1}}}

test stability-fallback-area {of two short by the same, the lesser area} -body {
    set a [list 8 20 {short -1.0 psr 1}]
    set b [list 4 20 {short -1.0 psr 1}]
    list [sizer::stability::fallback [list $a $b]] [sizer::stability::fallback [list $b $a]]
} -result {1 0}

test stability-fallback-no-psr {where no candidate holds PSR, the one short by the least of all} -body {
    set a [list 8 20 {short -1.0 psr 0}]
    set b [list 4 20 {short -3.0 psr 0}]
    sizer::stability::fallback [list $b $a]
} -result 1

test stability-fallback-none {no loop gain at all fails} -body {
    sizer::stability::fallback [list [list 4 8 {short "" psr 1}]]
} -returnCodes error -match glob -result {no candidate*}

# RINGING
test stability-ringing-orders {the greatest settled ratio, records in either order} -body {
    set records [list [record 16 loopgain kind transient ratio 0.01] [record 16 loopgain kind transient ratio 0.02 corner ss_hot]]
    list [dict get [sizer::stability::ringing $records] greatest] [dict get [sizer::stability::ringing [lreverse $records]] greatest]
} -result {{0.02 {ss_hot 1e-10 F}} {0.02 {ss_hot 1e-10 F}}}

test stability-ring-holds {a ratio just over the need, an unsettled record and a failed one fail} -body {
    set ok [sizer::stability::ringing [list [record 16 loopgain ratio 0.0329]]]
    set over [sizer::stability::ringing [list [record 16 loopgain ratio 0.0331]]]
    set unsettled [sizer::stability::ringing [list [record 16 loopgain ratio 0.01] [record 16 loopgain unsettled 0.3]]]
    set failed [sizer::stability::ringing [list [record 16 loopgain failed "no operating point"]]]
    lmap ringing [list $ok $over $unsettled $failed {greatest "" unsettled 0 failed 0 runs 0}] {sizer::stability::ring_holds $ringing 0.033}
} -result {1 0 0 0 0}

# RECORD FILE
test stability-save-load {records read back as written} -setup {
    set dir [scratch stability_file]
} -body {
    set records [list [record 4 loopgain pm 60 clearance 30 kind transient unsettled 0.3] [record 4 psr psr -50]]
    sizer::stability::save [file join $dir s.txt] "a test" $records
    expr {[sizer::stability::load [file join $dir s.txt]] eq $records}
} -result 1

test stability-load-garbled {a line that is no record fails} -setup {
    set dir [scratch stability_garbled]
    set fh [open [file join $dir s.txt] w]
    puts $fh "cm 4 cc 8 bench"
    close $fh
} -body {
    sizer::stability::load [file join $dir s.txt]
} -returnCodes error -match glob -result {*s.txt:1: garbled record: cm 4 cc 8 bench}

test stability-load-missing {a missing record file fails} -body {
    sizer::stability::load [file join $root build tests no_such_stability.txt]
} -returnCodes error -match glob -result {no record of the compensation search:*}

# SUMMARY
test stability-summary {one line a candidate and kind of run} -body {
    sizer::stability::summary [list [record 16 loopgain pm 60 clearance 22] [record 16 loopgain pm 55 clearance 30 corner ss_hot] \
        [record 16 psr psr -45 corner ff_hot] [record 16 loopgain kind transient ratio 0.02] \
        [record 16 loopgain kind transient unsettled 0.3]]
} -result {{  ratio 6, Cm 12, Cc 16 units: 3 runs, least phase margin 55.0 deg (ss_hot 0.5e-3 A 1e-10 F), least clearance 22.0 deg (tt 0.5e-3 A 1e-10 F), worst PSR at 10 kHz -45.0 dB (ff_hot)} {  ratio 6, Cm 12, Cc 16 units: load steps at 2 points, greatest settled ratio 0.0200 (tt 1e-10 F), unsettled at 1}}

test stability-table-failed {a failed run shows in its candidate's line} -body {
    lindex [split [sizer::stability::table [list [record 4 loopgain failed "no operating point"] \
        [record 4 loopgain pm 60 clearance 30]]] \n] 2
} -result {| 6 | 12 | 4 | 2 | 60.0 (tt 0.5e-3 A 1e-10 F), 1 runs failed | 30.0 (tt 0.5e-3 A 1e-10 F) | not run |  |}

test stability-detail {the drawn point's lines: both breaks, the lesser margin, the clearance, its load step and PSR} -body {
    set records [list [record 16 loopgain kind ac pm 40 clearance 12 pm_mp 99 crossover_mp 1.5e7 pm_m13 40 crossover_m13 1.5e6] \
        [record 16 loopgain kind transient ratio 0.02 pm 40 clearance 12] [record 16 psr psr -45 psr_100k -22 corner ss_hot] \
        [record 8 loopgain kind ac pm 10 clearance 1]]
    lrange [split [sizer::stability::detail $records 6 12 16] \n] 2 end
} -result {{| tt | 0.5 | 100 | 99.0 | 15 | 40.0 | 1.5 | 40.0 | 12.0 | 0.0200 |} {} {PSR with the MIM high and I13 at +3 sigma, 10 mA, 100 pF: ss_hot -45.0 dB at 10 kHz, -22.0 dB at 100 kHz.}}

test stability-compensation-table-nokit {the table of an unknown kit fails} -body {
    exec tclsh [file join $root bin compensation_table] nokit
} -returnCodes error -match glob -result {compensation_table:*nokit*}

cleanupTests
