source [file join [file dirname [info script]] common.tcl]

set cases [file join $root tests cases]

# DEVICE WALKER
test op-devices {kit devices are found through nested cells, stacks by instance} -body {
    sizer::op::devices [file join $cases op_netlist.spice] top sky130
} -result {{xdut.xm3_1 sky130_fd_pr__pfet_01v8 {a g}} {xdut.xm3_2 sky130_fd_pr__pfet_01v8 {m3_1 g}} {xdut.xm13 sky130_fd_pr__nfet_01v8 {gate out2}} {xdut.xpass.xmp sky130_fd_pr__pfet_01v8 {vout gate}}}

test op-devices-unknown {an instance of a cell that is neither defined nor a kit device fails} -body {
    sizer::op::devices [file join $cases op_netlist.spice] odd sky130
} -returnCodes error -result {instance xdut.x1 is of some_block, which is neither defined nor a kit transistor}

test op-devices-no-cell {a cell that the netlist does not define fails} -body {
    sizer::op::devices [file join $cases op_netlist.spice] ldo_sky130 sky130
} -returnCodes error -match glob -result {netlist * has no subcircuit ldo_sky130}

test op-devices-missing {a missing netlist fails} -body {
    sizer::op::devices [file join $cases no_such.spice] top sky130
} -returnCodes error -match glob -result {netlist not found: *}

test op-probe {probes name the kit's device inside its subcircuit} -body {
    join [list [sizer::op::probe sky130 xdut.xpass.xmp sky130_fd_pr__pfet_01v8 vdsat] \
        [sizer::op::probe ihp xdut.xm13 sg13_lv_nmos vdss]] " "
} -result {@m.xdut.xpass.xmp.msky130_fd_pr__pfet_01v8[vdsat] @n.xdut.xm13.nsg13_lv_nmos[vdss]}

# LOAD
# The load line in a deck of its own, a source on vout at 1.0 V, 0.2 V, 0.1 V and
# 0 V: the current there is the whole row's current twice, then half and nothing.
test op-load-direct {the bench load draws the row's current above 0.2 V and falls to zero at 0 V} -body {
    set dir [scratch op_load]
    set lines [list "* load of the operating-point deck" "vout vout 0 1.0" [sizer::op::load 2e-3] ".control" "op"]
    foreach {name level} {top 1.0 edge 0.2 half 0.1 zero 0.0} {
        lappend lines "alter vout dc = $level" "op" "let i$name = -i(vout)" "echo \"fig: $name = \$&i$name\""
    }
    lappend lines ".endc" ".end"
    sizer::spice::prepare $dir sky130 [join $lines \n]\n
    set figures [sizer::spice::figures [dict get [sizer::spice::run [list $dir]] $dir] {top edge half zero}]
    lmap name {top edge half zero} {format %.3e [dict get $figures $name]}
} -result {2.000e-03 2.000e-03 1.000e-03 0.000e+00}

# PARSER
set scalars "fig: vout = 1.5\nfig: iq = 2e-5\nfig: gate = 0.9\nfig: x1 = 0.8\nfig: out2 = 0.6\n"

test op-parse {figures and device records of one run} -body {
    set figures [sizer::op::parse "${scalars}fig: device = 1 0.3 0.1 2e-6\nfig: device = 0 -0.4 -0.2 -4e-6\n" 2 test]
    list [dict get $figures vout] [dict get $figures devices]
} -result {1.5 {{-0.4 -0.2 -4e-6} {0.3 0.1 2e-6}}}

test op-parse-missing-device {a device that printed nothing fails} -body {
    sizer::op::parse "${scalars}fig: device = 0 0.3 0.1 2e-6\n" 2 test
} -returnCodes error -result {test: a device printed nothing}

test op-parse-range {a device index past the list fails} -body {
    sizer::op::parse "${scalars}fig: device = 2 0.3 0.1 2e-6\n" 2 test
} -returnCodes error -result {test: device index 2 out of range}

test op-parse-missing-figure {a run without the quiescent current fails} -body {
    sizer::op::parse [string map {"fig: iq = 2e-5\n" ""} $scalars] 0 test
} -returnCodes error -result {test: figure iq missing}

test op-parse-garbled {a device line with a word for a number fails} -body {
    sizer::op::parse "${scalars}fig: device = 0 0.3 nan 2e-6\n" 1 test
} -returnCodes error -match glob -result {test: garbled figure line*}

test op-parse-error {an ngspice error fails the run} -body {
    sizer::op::parse "${scalars}Error: singular matrix\n" 0 test
} -returnCodes error -match glob -result {test: ngspice error*}

# SATURATION
test op-spare-pfet {a pfet compares magnitudes} -body {
    list [sizer::op::spare -0.30 -0.20] [sizer::op::spare 0.10 0.20]
} -result {0.09999999999999998 -0.1}

test op-judged {the drain end of a stack and single devices are judged, inner devices not} -body {
    lmap path {xdut.xm3_1 xdut.xm3_2 xdut.xm13 xdut.xpass.xm14_1 xdut.xpass.xm14_2 xdut.xbias.xmbn} {sizer::op::judged $path}
} -result {1 0 1 1 0 1}

test op-by-design {devices out of saturation by design are named, stack index or not} -body {
    list [expr {[sizer::op::by_design mbr_3] ne ""}] [expr {[sizer::op::by_design MP] ne ""}] \
        [sizer::op::by_design M3_1 {f1 pbias}] [sizer::op::by_design MBC20] [sizer::op::by_design M12_1 {out2 out2}]
} -result {1 1 {} {} {diode-connected, VGD = 0}}

proc run_with {vds} {
    dict create devices [list [list $vds 0.2 1e-6]]
}

test op-least-order-1 {the least spare is picked with the lower value first} -body {
    lrange [lindex [sizer::op::least_spares {{xdut.xm13 n}} \
        [list [list ss_cold 0.01 [run_with 0.25]] [list ff_hot 0.0005 [run_with 0.5]]]] 0] 0 3
} -result {xdut.xm13 0.04999999999999999 ss_cold 0.01}

test op-least-order-2 {the least spare is picked with the lower value last} -body {
    lrange [lindex [sizer::op::least_spares {{xdut.xm13 n}} \
        [list [list ff_hot 0.0005 [run_with 0.5]] [list ss_cold 0.01 [run_with 0.25]]]] 0] 0 3
} -result {xdut.xm13 0.04999999999999999 ss_cold 0.01}

# RESULTS FILE
proc write_results {name text} {
    set path [file join [scratch op_$name] op.txt]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

set good "run tt 0.01 vout 1.5 iq 2e-5 gate 0.9 x1 0.8 out2 0.6 i13 8e-6 helper 3e-6\ndevice xdut.xm13 spare 0.5 corner tt load 0.01 vds 0.7 vdsat 0.2\nac tt 0.01 stage1_gain 3e4\n"

test op-read {a results file reads back} -body {
    lassign [sizer::op::read [write_results good $good]] runs devices small
    list [dict get $runs {tt 0.01} i13] [dict get $devices xdut.xm13 spare] [dict get $small {tt 0.01} stage1_gain]
} -result {8e-6 0.5 3e4}

test op-read-missing {a missing results file fails} -body {
    sizer::op::read [file join $root build tests no_such op.txt]
} -returnCodes error -match glob -result {operating-point results not found: *}

test op-read-garbled {a run line with a word for a number fails} -body {
    sizer::op::read [write_results garbled [string map {"iq 2e-5" "iq lots"} $good]]
} -returnCodes error -match glob -result {*: iq is not a number: lots}

test op-read-short {a run line that lacks a figure fails} -body {
    sizer::op::read [write_results short [string map {" i13 8e-6" ""} $good]]
} -returnCodes error -match glob -result {*: garbled run line}

test op-read-unknown {a line of an unknown kind fails} -body {
    sizer::op::read [write_results unknown "$good\nnoise tt 1 2 3\n"]
} -returnCodes error -match glob -result {*: unknown line kind noise}

cleanupTests
