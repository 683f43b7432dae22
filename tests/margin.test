source [file join [file dirname [info script]] common.tcl]

# The lesser margin of the successive closure held against a second simulation:
# the ringing of the closed-loop load step, converted to a damping ratio and the
# margin of a second-order loop with that damping, on the drawn SKY130 regulator
# (with its Cm) at tt, 0.5 mA and 100 pF. The 8 degrees of tolerance refuse a margin
# of half or twice the true one, and the check also asks that the vfb break and the
# loop around MP alone read otherwise, so that the case tells the breaks apart.

# Damping ratio of a second-order response whose successive same-sign peaks fall
# by $ratio, and the phase margin of the loop with that damping.
proc margin_of_ratio {ratio} {
    set decrement [expr {-log($ratio)}]
    sizer::ring::margin [expr {$decrement / sqrt(4 * acos(-1) ** 2 + $decrement ** 2)}]
}

test margin-ratio-hand {a ratio of 0.012 is a damping ratio of 0.576 and 57.5 degrees} -body {
    format %.1f [margin_of_ratio 0.012]
} -result 57.5

set run [scratch margin_drawn]
sizer::spice::prepare $run sky130 [sizer::stability::deck sky130 [sizer::limits::kit_corner sky130 tt] \
    [file join $root build bench sky130 loopgain.spice] [file join $root build netlist sim ldo_sky130.spice] \
    {iload 0.5e-3 cload 100e-12}]
sizer::spice::run [list $run]
set figures [lindex [sizer::loop::figures $run] 0]

test margin-drawn {the lesser margin against the ringing of the same point, within 8 degrees} -body {
    set second [margin_of_ratio [dict get $figures ring_ratio]]
    list [expr {abs([dict get $figures pm_deg] - $second) <= 8}] \
        [expr {abs([dict get $figures pm_vfb_deg] - $second) > 8}] \
        [expr {abs([dict get $figures pm_mp_deg] - $second) > 8}]
} -result {1 1 1}

cleanupTests
