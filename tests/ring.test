source [file join [file dirname [info script]] common.tcl]

set cases [file join $root tests cases ring]

# Sum of second-order step responses, each {amplitude zeta hz} with hz the natural
# frequency, sampled every 2 ns unless a step is given.
proc response {modes span {step 2e-9}} {
    set times {}
    set values {}
    for {set index 0} {$index * $step <= $span} {incr index} {
        set t [expr {$index * $step}]
        set y 0.0
        foreach {amplitude zeta hz} $modes {
            set natural [expr {2 * acos(-1) * $hz}]
            set sigma [expr {$zeta * $natural}]
            set omega [expr {$natural * sqrt(1 - $zeta ** 2)}]
            set y [expr {$y + $amplitude * (1 - exp(-$sigma * $t) * (cos($omega * $t) + $sigma / $omega * sin($omega * $t)))}]
        }
        lappend times $t
        lappend values $y
    }
    list $times $values
}

# Straight lines between the given extrema, 50 samples apart, then held.
proc polyline {extrema} {
    set values [lindex $extrema 0]
    foreach from [lrange $extrema 0 end-1] to [lrange $extrema 1 end] {
        for {set step 1} {$step <= 50} {incr step} {
            lappend values [expr {$from + ($to - $from) * $step / 50.0}]
        }
    }
    lappend values {*}[lrepeat 600 [lindex $extrema end]]
    set times {}
    for {set index 0} {$index < [llength $values]} {incr index} {
        lappend times [expr {$index * 2e-9}]
    }
    list $times $values
}

proc measure {waveform} {
    sizer::ring::ratio {*}$waveform
}

# SECOND-ORDER LOOPS
# 45 degrees: zeta 0.4205, ratio exp(-2 pi zeta / sqrt(1 - zeta^2)) = 0.05439
# 30 degrees: zeta 0.2686, ratio 0.1734
# 60 degrees: zeta 0.6124, ratio 0.00770
# 10 degrees: zeta 0.0875, ratio 0.5759
test ring-45 {a 45 degree loop at 1 MHz} -body {
    near [dict get [measure [response {1 0.4205 1e6} 8e-6]] ratio] 0.05439 0.03
} -result 1

test ring-30 {a 30 degree loop at 1 MHz} -body {
    near [dict get [measure [response {1 0.2686 1e6} 8e-6]] ratio] 0.1734 0.03
} -result 1

# 20 samples a period, as the bench's time step of a twentieth of the crossover
test ring-1ghz {a 45 degree loop at 1 GHz sampled every 50 ps} -body {
    near [dict get [measure [response {1 0.4205 1e9} 8e-9 50e-12]] ratio] 0.05439 0.03
} -result 1

test ring-60 {a well-damped 60 degree loop passes 0.055} -body {
    expr {[dict get [measure [response {1 0.6124 0.6e6} 8e-6]] ratio] < 0.055}
} -result 1

test ring-pm {ratio of a loop from its phase margin} -body {
    list [near [sizer::ring::ratio_at_pm 45] 0.05439 0.001] [near [sizer::ring::ratio_at_pm 30] 0.1734 0.001]
} -result {1 1}

test ring-pm-45 {44 degrees fails 0.055 and 46 degrees passes} -body {
    list [expr {[sizer::ring::ratio_at_pm 44] > 0.055}] [expr {[sizer::ring::ratio_at_pm 46] < 0.055}]
} -result {1 1}

test ring-pm-range {margins of zeta 1 and above are refused} -body {
    lmap pm {0 -5 76.4 90 x} {catch {sizer::ring::ratio_at_pm $pm}}
} -result {1 1 1 1 1}

# TWO MODES
# The slow mode is damped and large, the inner 6 MHz loop at 10 degrees small.
test ring-two-modes {a ringing inner loop fails 0.055 and is measured at its own frequency} -body {
    set result [measure [response {1 0.6124 0.6e6 0.3 0.0875 6e6} 10e-6]]
    list [expr {[dict get $result ratio] > 0.055}] [near [dict get $result hz] 6e6 0.2]
} -result {1 1}

# GREATEST PAIR
# The swing from the first sample is not paired while a later one is significant.
# Swings 1 1 0.8 0.4 0.15 0.08: pairs 0.4 0.1875 0.2, then 0.002 / 0.15.
test ring-max-first {the first pair is the greater} -body {
    near [dict get [measure [polyline {0 1 0 0.8 0.4 0.55 0.47}]] ratio] 0.4 1e-9
} -result 1

# Swings 1 1 0.6 0.2 0.15 0.11 0.06: pairs 0.2 0.25 0.55 0.4, then 0.002 / 0.11.
test ring-max-later {a later pair is the greater} -body {
    near [dict get [measure [polyline {0 1 0 0.6 0.4 0.55 0.44 0.5}]] ratio] 0.55 1e-9
} -result 1

test ring-monotone {a first-order response does not ring} -body {
    set times {}
    set values {}
    for {set index 0} {$index < 2500} {incr index} {
        lappend times [expr {$index * 2e-9}]
        lappend values [expr {1 - exp(-$index * 2e-9 / 0.3e-6)}]
    }
    measure [list $times $values]
} -result {ratio 0 hz 0 swings 1}

test ring-unsettled {a record that ends while ringing is refused} -body {
    measure [response {1 0.2686 1e6} 2e-6]
} -returnCodes error -match glob -result {the response still moves*}

# FILES
# rlc.spice: zeta = 1/(2R) sqrt(L/C) = 0.25 with R = 200, L = 10u, C = 1n;
# wn = 1e7, sigma = 1/(2RC) = 2.5e6, wd = 9.682e6, ratio exp(-pi/(R C wd)) = 0.1974
test ring-rlc {ngspice's parallel RLC against its hand ratio} -body {
    set result [sizer::ring::from_file [file join $cases ringing.txt]]
    list [near [dict get $result ratio] 0.1974 0.03] [near [dict get $result hz] 1.541e6 0.03]
} -result {1 1}

test ring-missing {a missing file fails} -body {
    sizer::ring::from_file [file join $cases no_such.txt]
} -returnCodes error -match glob -result {waveform not found: *}

test ring-garbled {a row of two numbers fails} -body {
    sizer::ring::from_file [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt:13: garbled row*}

test ring-header {other vectors fail} -body {
    sizer::ring::from_file [file join $cases header.txt]
} -returnCodes error -match glob -result {*header is "time v(out) i(vsense)"*}

test ring-no-step {a load that never steps fails} -body {
    sizer::ring::from_file [file join $cases no_step.txt]
} -returnCodes error -match glob -result {*the load current never steps}

test ring-short {ten rows fail} -body {
    sizer::ring::from_file [file join $cases short.txt]
} -returnCodes error -match glob -result {*10 rows, at least 20 needed}

cleanupTests
