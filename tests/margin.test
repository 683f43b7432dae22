source [file join [file dirname [info script]] common.tcl]

# The lesser margin of the successive closure held against a second simulation:
# the ringing of the closed-loop load step, converted to a damping ratio and the
# margin of a second-order loop with that damping. The drawn regulator has no
# point where its loop is near second order, so the case runs a copy in its own
# folder with attempt 18 of doc/stability_study.md: M12 of two units (M13:M12 at
# 6), Cc of 16 units, and Cm of 15 pF from vout to the MP gate, an ideal
# capacitor of the study, at tt, 0.5 mA and 100 pF. The 8 degrees of tolerance
# refuse the vfb break (72.6 degrees there) and the loop around MP alone (98.4),
# and a margin of half or twice the true one.

proc read_file {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

proc write_file {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# Damping ratio of a second-order response whose successive same-sign peaks fall
# by $ratio, and the phase margin of the loop with that damping.
proc margin_of_ratio {ratio} {
    set decrement [expr {-log($ratio)}]
    sizer::ring::margin [expr {$decrement / sqrt(4 * acos(-1) ** 2 + $decrement ** 2)}]
}

test margin-ratio-hand {a ratio of 0.012 is a damping ratio of 0.576 and 57.5 degrees} -body {
    format %.1f [margin_of_ratio 0.012]
} -result 57.5

set work [scratch margin_attempt18]
set text [read_file [file join $root design sky130.params.tcl]]
regsub -line {^set param\(M12_m\) .*$} $text {set param(M12_m) 2} text
regsub -line {^set param\(cc_units\) .*$} $text {set param(cc_units) 16} text
set params [write_file [file join $work params.tcl] $text]
exec tclsh [file join $root xschem draw.tcl] sky130 $params $work
set ::env(LDO_PARAMS) $params
exec bash [file join $root bin netlist] [file join $work ldo_sky130.sch] [file join $work ldo_sky130.spice] sim
unset ::env(LDO_PARAMS)

set bench [read_file [file join $root build bench sky130 loopgain.spice]]
if {![regsub {\nCground [^\n]*\n} $bench "&Cm vout gate 15p\n" bench]} {
    error "the loop-gain bench has no Cground line to place Cm after"
}
write_file [file join $work loopgain.spice] $bench
set run [file join $work run]
sizer::spice::prepare $run sky130 [sizer::stability::deck sky130 [sizer::limits::kit_corner sky130 tt] \
    [file join $work loopgain.spice] [file join $work ldo_sky130.spice] {iload 0.5e-3 cload 100e-12}]
sizer::spice::run [list $run]
set figures [lindex [sizer::loop::figures $run] 0]

test margin-attempt18 {the lesser margin against the ringing of the same point, within 8 degrees} -body {
    set second [margin_of_ratio [dict get $figures ring_ratio]]
    list [expr {abs([dict get $figures pm_deg] - $second) <= 8}] \
        [expr {abs([dict get $figures pm_vfb_deg] - $second) > 8}] \
        [expr {abs([dict get $figures pm_mp_deg] - $second) > 8}]
} -result {1 1 1}

cleanupTests
