source [file join [file dirname [info script]] common.tcl]

proc committed {kit} {
    return [file join $::root tables $kit mismatch.txt]
}

proc slurp {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

proc spill {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# A committed table with one data line replaced.
proc garble {name from to} {
    set text [slurp [committed sky130]]
    set index [string first $from $text]
    if {$index < 0} { error "no '$from' in the sky130 table" }
    set text [string replace $text $index [expr {$index + [string length $from] - 1}] $to]
    return [spill [file join [scratch $name] mismatch.txt] $text]
}

# COMMITTED TABLES
foreach kit {sky130 ihp} {
    test mismatch-round-trip-$kit "the $kit table reads back and rewrites to the same text" -body {
        set text [slurp [committed $kit]]
        regexp -line {^# samples (\d+) per pair} $text -> samples
        regexp -line {^# seeds (\d+) to} $text -> first
        set rows [sizer::mismatch::load $kit]
        set devices [lmap row $rows {dict get $row device}]
        list [llength [lsearch -all $devices nfet]] [llength [lsearch -all $devices pfet]] \
            [expr {[sizer::mismatch::table $kit $rows $samples $first] eq $text}]
    } -result {5 5 1}
}

# INTERPOLATION
test mismatch-interpolation-hand {linear in 1/sqrt(area) between the rows around the area} -body {
    # 9 um2 lies at 1/3 between 1/2 (4 um2, 2.5 mV) and 1/4 (16 um2, 1.25 mV): t = 2/3, 2.5 - 2/3 * 1.25 = 1.6667 mV
    set rows {}
    foreach side {1 2 4 8} sigma {5.0 2.5 1.25 0.625} {
        lappend rows [dict create device nfet w_um $side l_um $side sigma_dvgs_mv $sigma]
    }
    lappend rows [dict create device pfet w_um 1 l_um 1 sigma_dvgs_mv 9.0] \
        [dict create device pfet w_um 8 l_um 8 sigma_dvgs_mv 1.0]
    set path [spill [file join [scratch mismatch_hand] mismatch.txt] [sizer::mismatch::table sky130 $rows 200 2000]]
    list [format %.4f [sizer::mismatch::sigma sky130 nfet 9 $path]] \
        [format %.4f [sizer::mismatch::sigma sky130 nfet 16 $path]] \
        [format %.4f [sizer::mismatch::sigma sky130 pfet 64 $path]]
} -result {1.6667 1.2500 1.0000}

test mismatch-interpolation-reversed {rows written from the largest area down give the same sigma} -body {
    # pfet at 4 um2: 1/sqrt(area) 1/2 lies at t = 4/7 from 1 (9 mV) to 1/8 (1 mV), 9 - 32/7 = 4.4286 mV
    set rows {}
    foreach side {8 4 2 1} sigma {0.625 1.25 2.5 5.0} {
        lappend rows [dict create device nfet w_um $side l_um $side sigma_dvgs_mv $sigma]
    }
    lappend rows [dict create device pfet w_um 8 l_um 8 sigma_dvgs_mv 1.0] \
        [dict create device pfet w_um 1 l_um 1 sigma_dvgs_mv 9.0]
    set path [spill [file join [scratch mismatch_reversed] mismatch.txt] [sizer::mismatch::table sky130 $rows 200 2000]]
    list [format %.4f [sizer::mismatch::sigma sky130 nfet 9 $path]] \
        [format %.4f [sizer::mismatch::sigma sky130 pfet 4 $path]]
} -result {1.6667 4.4286}

test mismatch-area-above {an area just above the table is refused} -body {
    sizer::mismatch::sigma sky130 nfet 64.01
} -returnCodes error -match glob -result {*gate area 64.01 um2 is outside the sky130 nfet table*}

test mismatch-area-below {an area just below the table is refused} -body {
    sizer::mismatch::sigma ihp pfet 0.99
} -returnCodes error -match glob -result {*gate area 0.99 um2 is outside the ihp pfet table*}

# INPUTS THAT MUST FAIL
test mismatch-missing-file {a missing table names its path} -body {
    sizer::mismatch::load sky130 [file join $root build no_such_mismatch.txt]
} -returnCodes error -match glob -result {mismatch table not found: *no_such_mismatch.txt}

test mismatch-nokit-load {an unknown kit is refused by the reader} -body {
    sizer::mismatch::load nokit
} -returnCodes error -match glob -result {unknown kit: nokit*}

test mismatch-nokit-sigma {an unknown kit is refused by the interpolation} -body {
    sizer::mismatch::sigma nokit nfet 25
} -returnCodes error -match glob -result {unknown kit: nokit*}

test mismatch-nokit-command {the generator refuses an unknown kit before it simulates} -body {
    exec tclsh [file join $root bin mismatch_table] --kit nokit --samples 2
} -returnCodes error -match glob -result {*unknown kit: nokit*}

test mismatch-garbled-number {a table line with a garbled number is refused with its line} -body {
    set row [lsearch -inline -regexp [split [slurp [committed sky130]] \n] {^nfet +4 }]
    sizer::mismatch::load sky130 [garble mismatch_number $row [string map {. x} $row]]
} -returnCodes error -match glob -result {*mismatch.txt:12: garbled line: nfet*}

test mismatch-garbled-product {a line whose product disagrees with its sigma is refused} -body {
    set row [lsearch -inline -regexp [split [slurp [committed sky130]] \n] {^pfet +2 }]
    set fields [lreplace $row end end [expr {[lindex $row end] * 2}]]
    sizer::mismatch::load sky130 [garble mismatch_product $row [join $fields " "]]
} -returnCodes error -match glob -result {*garbled line: pfet*}

test mismatch-duplicate-row {a second row of the same device and area is refused} -body {
    set rows [split [slurp [committed sky130]] \n]
    set first [lsearch -inline -regexp $rows {^nfet +1 }]
    set second [lsearch -inline -regexp $rows {^nfet +2 }]
    sizer::mismatch::load sky130 [garble mismatch_duplicate $second $first]
} -returnCodes error -match glob -result {*mismatch.txt:11: second nfet row at 1 um2}

test mismatch-zero-sigma {a sigma of zero is refused} -body {
    set row [lsearch -inline -regexp [split [slurp [committed sky130]] \n] {^pfet +4 }]
    set fields [lreplace $row end-1 end 0.000 0.00]
    sizer::mismatch::load sky130 [garble mismatch_zero $row [format "%-6s %6s %6s %9s %14s %22s" {*}$fields]]
} -returnCodes error -match glob -result {*mismatch.txt:17: garbled line: pfet*}

test mismatch-negative-side {a negative width is refused} -body {
    set row [lsearch -inline -regexp [split [slurp [committed sky130]] \n] {^nfet +6 }]
    set fields [lreplace $row 1 1 -6]
    sizer::mismatch::load sky130 [garble mismatch_negative $row [format "%-6s %6s %6s %9s %14s %22s" {*}$fields]]
} -returnCodes error -match glob -result {*mismatch.txt:13: garbled line: nfet*}

test mismatch-other-kit {a table of another kit is refused} -body {
    sizer::mismatch::load sky130 [committed ihp]
} -returnCodes error -match glob -result {*table of kit ihp, not sky130}

test mismatch-unknown-device {a device other than nfet or pfet is refused} -body {
    sizer::mismatch::sigma sky130 sky130_fd_pr__nfet_01v8 25
} -returnCodes error -match glob -result {unknown device: sky130_fd_pr__nfet_01v8*}

# SAMPLES
test mismatch-garbled-sample {a garbled sample line is refused} -body {
    sizer::mismatch::samples "fig: dvgs_nfet_0 = 1.2e-3\nfig: dvgs_nfet_0 = 0.4m3\n" nfet_0 2 run
} -returnCodes error -match glob -result {run: garbled figure line: fig: dvgs_nfet_0 = 0.4m3}

test mismatch-missing-sample {a pair with a sample short is refused} -body {
    sizer::mismatch::samples "fig: dvgs_nfet_0 = 1.2e-3\nfig: dvgs_pfet_0 = 2e-3\nfig: dvgs_nfet_0 = -1e-3\n" \
        {nfet_0 pfet_0} 2 run
} -returnCodes error -result {run: pair pfet_0 has 1 samples, not 2}

test mismatch-nan-sample {a sample of nan is refused} -body {
    sizer::mismatch::samples "fig: dvgs_nfet_0 = nan\n" nfet_0 1 run
} -returnCodes error -match glob -result {*garbled figure line*}

test mismatch-no-samples-asked {a run of no samples is refused} -body {
    sizer::mismatch::samples "" nfet_0 0 run
} -returnCodes error -result {run: a run of 0 samples}

test mismatch-measure-none {a measurement of no samples is refused before it simulates} -body {
    sizer::mismatch::measure sky130 [lrange [sizer::mismatch::pairs] 0 0] 0 9000 [scratch mismatch_none] 1
} -returnCodes error -result {mismatch run of 0 samples}

test mismatch-zero-sample {a delta VGS of exactly zero is a sample} -body {
    sizer::mismatch::samples "fig: dvgs_nfet_0 = 0\nfig: dvgs_nfet_0 = 1.5e-3\n" nfet_0 2 run
} -result {nfet_0 {0 1.5e-3}}

test mismatch-sigma-empty {no samples give no sigma} -body {
    sizer::mismatch::deviation {} "pair nfet_0"
} -returnCodes error -result {pair nfet_0: too few samples for a sigma: 0}

test mismatch-sigma-one {one sample gives no sigma} -body {
    sizer::mismatch::deviation {1.2e-3} "pair nfet_0"
} -returnCodes error -result {pair nfet_0: too few samples for a sigma: 1}

test mismatch-sigma-zero-value {a zero among the samples counts like any value} -body {
    # 0, 2, -1, 3 mV: mean 1 mV, squares 1 + 1 + 4 + 4 = 10, sqrt(10 / 3) = 1.825742 mV
    format %.6e [sizer::mismatch::deviation {0 2e-3 -1e-3 3e-3}]
} -result 1.825742e-03

test mismatch-sigma-hand {sample standard deviation with n-1} -body {
    format %.5f [sizer::mismatch::deviation {1 2 3 4}]
} -result 1.29099

test mismatch-no-variation {samples that do not vary are an error} -body {
    sizer::mismatch::deviation {1e-3 1e-3 1e-3 1e-3} "pair nfet_0"
} -returnCodes error -match glob -result {pair nfet_0: samples do not vary*}

# DECK
test mismatch-deck-units {geometry in um on SKY130, with a unit on SG13G2, pfet current out of the gate} -body {
    set pair [dict create name pfet_0 device pfet w 5 l 5]
    list [regexp -line {^xa_pfet_0 ga_pfet_0 ga_pfet_0 0 0 sky130_fd_pr__pfet_01v8 W=5 L=5$} [sizer::mismatch::deck sky130 [list $pair] 2 1]] \
        [regexp -line {^xa_pfet_0 ga_pfet_0 ga_pfet_0 0 0 sg13_lv_pmos W=5u L=5u$} [sizer::mismatch::deck ihp [list $pair] 2 1]] \
        [regexp -line {^ia_pfet_0 ga_pfet_0 0 2e-6$} [sizer::mismatch::deck ihp [list $pair] 2 1]]
} -result {1 1 1}

# SECOND SIMULATION
# Eight copies of a 5 um by 5 um nfet pair in one deck give 40 samples from five
# resets, with a seed the table does not use. Sigma must lie within 30 % of the
# table at 25 um2, and neither half nor twice the table may pass the same check.
test mismatch-second-run {sigma of an independent short run against the sky130 table} -body {
    set pairs {}
    foreach copy {0 1 2 3 4 5 6 7} {
        lappend pairs [dict create name check_$copy device nfet w 5 l 5]
    }
    set values [sizer::mismatch::measure sky130 $pairs 5 9000 [scratch mismatch_check] 1]
    set all {}
    dict for {name list} $values { lappend all {*}$list }
    set measured [expr {1e3 * [sizer::mismatch::deviation $all "second run"]}]
    set table [sizer::mismatch::sigma sky130 nfet 25]
    list [llength $all] [near $measured $table 0.3] [near $measured [expr {2 * $table}] 0.3] \
        [near $measured [expr {$table / 2}] 0.3]
} -result {40 1 0 0}

cleanupTests
