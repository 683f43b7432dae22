source [file join [file dirname [info script]] common.tcl]

set netlist [sizer::decks::pair_netlist sky130 [sizer::size::choices sky130] 441 2.8 2 \
    [file join [scratch spice_pair] pair.spice]]

# DECK BUILDER
test deck-order {title, models, temperature, circuit and control block in that order} -body {
    set corner [sizer::limits::kit_corner ihp ss_hot]
    set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set expected [list "* a test" ".lib $models/cornerMOSlv.lib mos_ss" ".lib $models/cornerRES.lib res_bcs" \
        ".lib $models/cornerCAP.lib cap_bcs" ".temp 125" "r1 a 0 1k" ".control" "op" ".endc" ".end" ""]
    expr {[split [sizer::spice::deck "a test" ihp $corner 0 {"r1 a 0 1k"} {"op"}] \n] eq $expected}
} -result 1

test deck-no-temperature {a corner without a temperature fails} -body {
    sizer::spice::deck "a test" sky130 {name x process tt vdd 1.8} 0 {} {}
} -returnCodes error -match glob -result {*temp*}

test deck-no-process {a corner without a process fails} -body {
    sizer::spice::deck "a test" sky130 {name x vdd 1.8 temp 27} 0 {} {}
} -returnCodes error -match glob -result {*process*}

# Every deck of the sizer at ss_cold, or at tt where the deck has its corner fixed,
# takes its model, passive and temperature lines from the builder, exactly once.
proc head_lines {kit corner mismatch} {
    sizer::spice::deck "" $kit [sizer::limits::kit_corner $kit $corner] $mismatch {} {}
}

test deck-every-proc {the sizer's decks all open with the builder's lines} -body {
    set cold [sizer::limits::kit_corner sky130 ss_cold]
    set decks [list \
        table [sizer::table::deck sky130 ss_cold pfet 0.15 vds] [head_lines sky130 ss_cold 0] \
        mismatch [sizer::mismatch::deck sky130 [lrange [sizer::mismatch::pairs] 0 0] 2 1] [head_lines sky130 tt 1] \
        mirror [sizer::pass::mirror_deck sky130 $cold $netlist 1.5] [head_lines sky130 ss_cold 0] \
        edge [sizer::pass::edge_deck sky130 $cold 5.0] [head_lines sky130 ss_cold 0] \
        pass_mismatch [sizer::pass::mismatch_deck sky130 $cold $netlist 1.5 0.9 1.1 2 1] [head_lines sky130 ss_cold 1] \
        noise [sizer::decks::noise_deck sky130 nfet 10 1 2e-6] [head_lines sky130 tt 0]]
    set wrong {}
    foreach {name deck head} $decks {
        set lines [split $deck \n]
        set expected [lrange [split $head \n] 1 end-4]
        if {[lrange $lines 1 [llength $expected]] ne $expected
                || [llength [lsearch -all -regexp $lines {^\.(temp|lib) }]] != [llength [lsearch -all -regexp $expected {^\.(temp|lib) }]]
                || [lindex $lines end-1] ne ".end" || [lsearch -exact $lines .control] < 0} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

test deck-tail {the tail run's deck at ff_hot comes from the builder} -body {
    set shapes [dict create M1 {kind nfet parallel 4 series 2}]
    set work [scratch spice_tail]
    set tail [sizer::decks::tail_voltage sky130 ff_hot [sizer::size::choices sky130] $shapes 2e-6 1.5 $work]
    set fh [open [file join $work tail_ff_hot deck.sp]]
    set lines [split [read $fh] \n]
    close $fh
    set head [split [head_lines sky130 ff_hot 0] \n]
    list [expr {[lrange $lines 1 3] eq [lrange $head 1 3]}] [lindex $lines 4] [expr {$tail > 0 && $tail < 1.5}]
} -result {1 {.temp 125} 1}

test deck-mirror-loads {the mirror deck measures at the limits file's loads} -body {
    set deck [sizer::pass::mirror_deck sky130 [sizer::limits::kit_corner sky130 tt] $netlist 1.5]
    lsearch -all -inline -regexp [split $deck \n] {^meas dc vg}
} -result {{meas dc vg0 when i(vout)=0.5e-3} {meas dc vg1 when i(vout)=10e-3}}

# FIGURE PARSER
test parse-records {figure lines come back in order with their values} -body {
    lmap record [sizer::spice::parse "noise\nfig: a = 1\nfig: b = 2e-3\n" run] { lrange $record 0 1 }
} -result {{a 1} {b 2e-3}}

test parse-count {a line with one value too many fails} -body {
    sizer::spice::parse "fig: point = 1 2 3 4\n" run 3
} -returnCodes error -result {run: garbled figure line: fig: point = 1 2 3 4}

test parse-count-short {a line with one value too few fails} -body {
    sizer::spice::parse "fig: point = 1 2\n" run 3
} -returnCodes error -result {run: garbled figure line: fig: point = 1 2}

test parse-no-value {a figure line without a value fails} -body {
    sizer::spice::parse "fig: a = \n" run
} -returnCodes error -result {run: garbled figure line: fig: a = }

test parse-bad-name {a figure line with an unreadable name fails} -body {
    sizer::spice::parse "fig: A-1 = 2\n" run
} -returnCodes error -result {run: garbled figure line: fig: A-1 = 2}

test parse-inf {a figure of inf fails} -body {
    sizer::spice::parse "fig: a = inf\n" run
} -returnCodes error -result {run: garbled figure line: fig: a = inf}

test parse-error-line {an ngspice error line fails} -body {
    sizer::spice::parse "fig: a = 1\nError: unknown subckt: xdut\n" run
} -returnCodes error -result {run: ngspice error: Error: unknown subckt: xdut}

test parse-aborted {an aborted simulation fails} -body {
    sizer::spice::parse "fig: a = 1\ndoAnalyses: TRAN:  Timestep too small\nngspice.c: simulation(s) aborted\n" run
} -returnCodes error -result {run: ngspice error: ngspice.c: simulation(s) aborted}

test figures-missing {a figure that is not printed fails} -body {
    sizer::spice::figures "fig: a = 1\n" {a b} run
} -returnCodes error -result {run: figure b missing}

test figures-two-values {a single figure with two values fails} -body {
    sizer::spice::figures "fig: a = 1 2\n" a run
} -returnCodes error -result {run: garbled figure line: fig: a = 1 2}

test records-other-name {a figure line of another name among records fails} -body {
    sizer::spice::records "fig: point = 1 2 3\nfig: other = 1 2 3\n" point 3 run
} -returnCodes error -result {run: garbled figure line: fig: other = 1 2 3}

test records-aborted {records of an aborted run fail} -body {
    sizer::spice::records "fig: point = 1 2 3\nsimulation(s) aborted\n" point 3 run
} -returnCodes error -result {run: ngspice error: simulation(s) aborted}

test samples-other-figure {a figure that is not a delta VGS among samples fails} -body {
    sizer::mismatch::samples "fig: dvgs_nfet_0 = 1e-3\nfig: vgs_nfet_0 = 0.6\n" nfet_0 1 run
} -returnCodes error -result {run: garbled figure line: fig: vgs_nfet_0 = 0.6}

test samples-unknown-pair {a sample of a pair not asked for fails} -body {
    sizer::mismatch::samples "fig: dvgs_nfet_9 = 1e-3\n" nfet_0 1 run
} -returnCodes error -result {run: figure of an unknown pair: fig: dvgs_nfet_9 = 1e-3}

test samples-error-line {an ngspice error among samples fails} -body {
    sizer::mismatch::samples "fig: dvgs_nfet_0 = 1e-3\nerror: singular matrix\n" nfet_0 1 run
} -returnCodes error -result {run: ngspice error: error: singular matrix}

# RUNS
proc two_runs {name} {
    set work [scratch $name]
    set good [file join $work good]
    set bad [file join $work bad]
    sizer::spice::prepare $good sky130 "* good\nr1 a 0 1k\ni1 0 a 1m\n.control\nop\necho fig: a = \$&v(a)\n.endc\n.end\n"
    sizer::spice::prepare $bad sky130 "* bad\nr1 a 0 1k\n.control\nsource no_such_file.cir\nquit 1\n.endc\n.end\n"
    list $good $bad
}

test spice-run-fails {a run that fails raises an error naming its folder} -body {
    sizer::spice::run [two_runs spice_run_fails] 1
} -returnCodes error -match glob -result {ngspice failed in */bad:*}

test spice-run-tolerant {a tolerant run goes on past a failed run and keeps every output} -body {
    lassign [two_runs spice_run_tolerant] good bad
    set outputs [sizer::spice::run [list $bad $good] 1 1]
    list [dict exists $outputs $bad] [dict get [sizer::spice::figures [dict get $outputs $good] a] a]
} -result {1 1}

# POST SCRIPTS
test spice-post-folder {the argument, else SIGNOFF_DIR; two arguments or neither fail} -body {
    set saved [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set none [catch {sizer::spice::post_folder noise {}} message]
    set ::env(SIGNOFF_DIR) /run/here
    set result [list [sizer::spice::post_folder noise {/given}] [sizer::spice::post_folder noise {}] \
        [catch {sizer::spice::post_folder noise {a b}} usage] $usage $none $message]
    if {$saved eq ""} { unset ::env(SIGNOFF_DIR) } else { set ::env(SIGNOFF_DIR) $saved }
    set result
} -result {/given /run/here 1 {usage: noise [FOLDER], by default $SIGNOFF_DIR} 1 {noise: no folder given and SIGNOFF_DIR is not set}}

cleanupTests
