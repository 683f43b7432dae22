source [file join [file dirname [info script]] common.tcl]

# The cases write their run folders outside build/, which bin/flow_time reads.
set outside [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] flow_test_[pid]]
proc scratch {name} {
    set dir [file join $::outside $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

test flow-stages {the last entry of a stage counts, in the order first run} -body {
    set dir [scratch flow_stages]
    sizer::flow::stages [write_file [file join $dir stages.txt] "tables 10.5 0\nsizing_sky130 600.0 0\ntables 12.25 1\n"]
} -result {tables {12.25 1} sizing_sky130 {600.0 0}}

test flow-stages-garbled {a garbled stage line fails} -body {
    set dir [scratch flow_garbled]
    sizer::flow::stages [write_file [file join $dir stages.txt] "tables ten 0\n"]
} -returnCodes error -match glob -result "*:1: garbled line: tables ten 0"

test flow-stages-missing {no stage file fails, and so does an empty one} -body {
    set dir [scratch flow_missing]
    list [catch {sizer::flow::stages [file join $dir none.txt]}] \
        [catch {sizer::flow::stages [write_file [file join $dir stages.txt] "\n"]}]
} -result {1 1}

test flow-cpu {user and system seconds of the children, minutes included} -body {
    set dir [scratch flow_cpu]
    sizer::flow::cpu_seconds [write_file [file join $dir cpu.txt] "0m0.001000s 0m0.002000s\n1m2.500000s 0m0.250000s\n"]
} -result 62.75

test flow-cpu-garbled {a times record with one line fails} -body {
    set dir [scratch flow_cpu_garbled]
    sizer::flow::cpu_seconds [write_file [file join $dir cpu.txt] "1m2.5s 0m0.25s\n"]
} -returnCodes error -match glob -result "garbled CPU times in *"

test flow-classify {runs fall under their phase, kit and bench} -body {
    lmap path {
        sweeps/sky130/tt/nfet_0.15 size/ihp/stability/ratio9_cm10_cc19/ac_tt_0.5e-3_1e-11
        size/ihp/stability/ratio9_cm10_cc19/tran_tt_0.5e-3_1e-11 size/sky130/stability/ratio7_cm12_cc16/psr_tt
        size/sky130/bias/tt signoff/ldo_sky130/spec/loopgain/tt_1 tests/pex_pass/whole/loop somewhere/else
    } {sizer::flow::classify $path}
} -result {{tables sky130 sweeps} {sizing ihp {search, loop gain}} {sizing ihp {search, loop gain with load steps}} {sizing sky130 {search, PSR}} {sizing sky130 {the other steps}} {sign-off sky130 loopgain} {{unit tests} - {every case}} {other - somewhere}}

# Two runs of one bench, in both orders of size, and a sign-off run of 7 s.
test flow-runs {counts, sums and the largest run of each kind} -body {
    set build [scratch flow_runs]
    write_file [file join $build size sky130 stability c1 ac_tt_1 cpu.txt] "0m0s 0m0s\n0m3.0s 0m1.0s\n"
    write_file [file join $build size sky130 stability c2 ac_tt_1 cpu.txt] "0m0s 0m0s\n0m9.0s 0m0.5s\n"
    write_file [file join $build size sky130 stability c3 ac_tt_1 cpu.txt] "0m0s 0m0s\n0m1.0s 0m0.0s\n"
    set deck [write_file [file join $build signoff ldo_ihp spec iq tt run.sp] "* deck\n"]
    set log [write_file [file join $build signoff ldo_ihp spec iq tt run.log] "done\n"]
    file mtime $deck 1000000
    file mtime $log 1000007
    set totals [sizer::flow::runs $build]
    list [dict get $totals {sizing sky130 {search, loop gain}}] [dict get $totals {sign-off ihp iq}]
} -result {{3 14.5 9.5} {1 7.0 7.0}}

test flow-runs-no-log {a sign-off run without its log fails} -body {
    set build [scratch flow_no_log]
    write_file [file join $build signoff ldo_ihp spec iq tt run.sp] "* deck\n"
    sizer::flow::runs $build
} -returnCodes error -match glob -result "sign-off run without a log: *"

# By hand: 600 s of wall time and 1,200 s of ngspice make 600 + 600 s, 20 minutes.
test flow-projection {the whole wall time plus the ngspice seconds over 2} -body {
    lassign [sizer::flow::report {tables {100.0 0}} {{sizing sky130 x} {2 1200.0 700.0}} 600 8] text minutes
    list $minutes [regexp {\| sizing \| sky130 \| x \| 2 \| 1200 \| 700.0 \|} $text]
} -result {20.0 1}

file delete -force $outside
cleanupTests
