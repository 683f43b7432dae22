source [file join [file dirname [info script]] common.tcl]

# HELPER DIODE: THE SIZER'S PICKS
# M14C's units from the quiescent budget, and the copies of M14A from the screen.

set choices [dict create ib1 4e-6 ib2 3e-6 branch 2e-6 bias_core 1e-6 bias_legs 1e-6 helper_reserve 1e-6]
set spread [dict create relative_1 0.05 bias {}]

# Two corners at the bias factor 1 and a block of 2 uA: the rest is 2 + 11 = 13 uA.
# I13 of 10 uA at +3 sigma (5 %) is 11.5 uA, so the heavy load takes 24.5 uA and a
# limit of 30 uA leaves 30 - 1 - 24.5 = 4.5 uA, 18 units of 0.25 uA.
proc bias_of {units} {
    set bias {}
    foreach {corner unit} $units {
        dict set bias $corner [dict create unit_p $unit factor 1.0 block 2e-6]
    }
    return $bias
}
proc rows_of {pairs} {
    lmap {corner i13} $pairs {dict create corner $corner i13_1 $i13}
}

test helper-units-hand {18 units from a hand budget} -body {
    set spread [dict create relative_1 0.05 bias [bias_of {tt 0.25e-6}]]
    dict get [sizer::size::helper_units $choices [rows_of {tt 10e-6}] $spread [bias_of {tt 0.25e-6}] 30e-6] units
} -result 18

test helper-units-edge {a spare a hair under a whole unit gives one fewer} -body {
    set spread [dict create relative_1 0.05 bias [bias_of {tt 0.25e-6}]]
    list [dict get [sizer::size::helper_units $choices [rows_of {tt 10e-6}] $spread [bias_of {tt 0.25e-6}] 29.99e-6] units] \
        [dict get [sizer::size::helper_units $choices [rows_of {tt 10e-6}] $spread [bias_of {tt 0.25e-6}] 30.01e-6] units]
} -result {17 18}

test helper-units-least-both-orders {the corner with the least units is taken, in either order} -body {
    set bias [bias_of {tt 0.25e-6 ff_hot 0.3e-6}]
    set spread [dict create relative_1 0.05 bias $bias]
    set a [sizer::size::helper_units $choices [rows_of {tt 10e-6 ff_hot 10e-6}] $spread $bias 30e-6]
    set b [sizer::size::helper_units $choices [rows_of {ff_hot 10e-6 tt 10e-6}] $spread $bias 30e-6]
    # ff_hot: 4.5 uA over 0.3 uA is 15 units, under tt's 18
    list [dict get $a corner] [dict get $a units] [dict get $b corner] [dict get $b units]
} -result {ff_hot 15 ff_hot 15}

test helper-units-no-room {a budget already spent gives no unit} -body {
    set spread [dict create relative_1 0.05 bias [bias_of {tt 0.25e-6}]]
    expr {[dict get [sizer::size::helper_units $choices [rows_of {tt 20e-6}] $spread [bias_of {tt 0.25e-6}] 30e-6] units] < 1}
} -result 1

test helper-units-missing-bias {a corner without a bias run fails} -body {
    sizer::size::helper_units $choices [rows_of {ss_hot 10e-6}] $spread [bias_of {tt 0.25e-6}] 30e-6
} -returnCodes error -match glob -result "no bias run at ss_hot*"

test helper-units-no-rows {no mirror rows fail} -body {
    sizer::size::helper_units $choices {} $spread [bias_of {tt 0.25e-6}] 30e-6
} -returnCodes error -match glob -result "no mirror rows*"

proc tried {args} {
    lmap {copies margins short} $args {list $copies [dict create margins $margins short $short]}
}

test helper-pick-first-holding {the fewest copies that hold are taken} -body {
    lassign [sizer::stability::helper_pick [tried 1 0 -3 2 1 0.5 3 1 4]] copies judgement holds
    list $copies $holds
} -result {2 1}

test helper-pick-least-short-both-orders {where none holds, the least short, in either order} -body {
    set a [lindex [sizer::stability::helper_pick [tried 1 0 -3 2 0 -1]] 0]
    set b [lindex [sizer::stability::helper_pick [tried 1 0 -1 2 0 -3]] 0]
    list $a $b [lindex [sizer::stability::helper_pick [tried 1 0 -1 2 0 -3]] 2]
} -result {2 1 0}

test helper-pick-no-figure {tries without a figure fail} -body {
    sizer::stability::helper_pick [tried 1 0 "" 2 0 ""]
} -returnCodes error -match glob -result "no run of the helper screen*"

cleanupTests
