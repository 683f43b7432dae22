source [file join [file dirname [info script]] common.tcl]

test eq1-unity {unity feedback puts vout at vref} -body {
    sizer::eq::output_voltage 1.5 1
} -result 1.5

test eq1-divider {RF1 = RF2 doubles vref} -body {
    sizer::eq::output_voltage 0.6 0.5
} -result 1.2

test eq1-bad-beta {a feedback factor above one is refused} -body {
    sizer::eq::output_voltage 1.0 1.5
} -returnCodes error -match glob -result {feedback factor*}

test parallel-hand {1 k and 3 k in parallel are 750 ohm, an open entry is left out} -body {
    sizer::eq::parallel 1000 3000 ""
} -result 750.0

test eq4-eq5-hand {gmP 10 mS, roP 1 k, R_OUT 500 ohm} -body {
    # A_Pdd = (0.01 + 0.001) * 500 = 5.5, A_P = -0.01 * 500 = -5
    sizer::eq::pass_gains 0.01 1000 500
} -result {5.5 -5.0}

test eq6-zero {A_EAdd = 1 + 1/(gmP roP) cancels the supply path} -body {
    set gmp 0.01
    set rop 1000.0
    set psr [sizer::eq::psr_dc $gmp $rop 500 0.4 -1000 [expr {1 + 1 / ($gmp * $rop)}]]
    expr {abs($psr) < 1e-12}
} -result 1

test eq6-hand {gmP 10 mS, roP 1 k, R_OUT 500 ohm, beta 0.4, A_EA -199, A_EAdd 0.5} -body {
    # 500 * (0.001 + 0.01 * 0.5) / (1 - 0.4 * 0.01 * 500 * (-199)) = 3 / 399
    format %.6e [sizer::eq::psr_dc 0.01 1000 500 0.4 -199 0.5]
} -result 7.518797e-03

test eq6-open-loop {without the amplifier the PSR is A_Pdd + A_P A_EAdd} -body {
    # A_EA = 0, A_EAdd = 0.2: 5.5 + (-5) * 0.2 = 4.5
    format %.6f [sizer::eq::psr_dc 0.01 1000 500 0.4 0 0.2]
} -result 4.500000

test eq6-unity-loop {a loop gain of exactly one is refused} -body {
    # 0.4 * 0.01 * 500 * 0.5 = 1
    sizer::eq::psr_dc 0.01 1000 500 0.4 0.5 0
} -returnCodes error -result {loop gain of exactly one}

test eq7-hand {ro13 of 1 M against 1/gm14 of 10 k} -body {
    format %.6f [sizer::eq::subtractor_gain 1e6 1e-4]
} -result 0.990099

test eq7-limit {eq. (7) tends to one as ro13 grows} -body {
    set gains [lmap ro13 {1e5 1e7 1e9} { sizer::eq::subtractor_gain $ro13 1e-4 }]
    list [expr {[lindex $gains 0] < [lindex $gains 1] && [lindex $gains 1] < [lindex $gains 2]}] \
         [expr {1 - [lindex $gains 2] < 1e-4}]
} -result {1 1}

test folded-cascode-hand {unequal ro and gm6 against gm8} -body {
    # up: 5M + (1 + 20u * 5M) * (10M || 20M) = 5M + 101 * 6.6667M = 678.33 M
    # down: 8M + (1 + 30u * 8M) * 12M = 8M + 241 * 12M = 2900 M
    # 678.33 M || 2900 M = 549.74 M, gain 20u * 549.74 M = 10995
    format %.0f [sizer::eq::folded_cascode_gain 20e-6 10e6 20e6 20e-6 5e6 30e-6 8e6 12e6]
} -result 10995

test wideband-hand {gm11 30 uS into gm12 10 uS and gout 5 uS with 100 fF} -body {
    # gain 30u / 15u = 2, pole 15u / (2 pi 100f) = 2.3873e7 Hz
    lassign [sizer::eq::wideband_stage 30e-6 10e-6 5e-6 100e-15] gain pole
    list [format %.3f $gain] [format %.4e $pole]
} -result {2.000 2.3873e+07}

test cascoded-hand {gds 0.5 uS over 5 uS below with gm 10 uS gives 0.5 x 5 / 15.5 uS} -body {
    format %.5f [expr {[sizer::eq::cascoded 5e-6 10e-6 0.5e-6] * 1e6}]
} -result 0.16129

test cascoded-ends {a cascode over a short reads its own gds, over an open nothing} -body {
    list [format %.4f [expr {[sizer::eq::cascoded 1e3 10e-6 0.5e-6] * 1e6}]] [sizer::eq::cascoded 0.0 10e-6 0.5e-6]
} -result {0.5000 0.0}

test pole-hand {10 uS into 1 pF} -body {
    # 1e-5 / (2 pi 1e-12) = 1.5915e6 Hz
    format %.4e [sizer::eq::pole 1e-5 1e-12]
} -result 1.5915e+06

test pole-bad {a pole of no capacitance is refused} -body {
    sizer::eq::pole 1e-6 0
} -returnCodes error -match glob -result {capacitance must be positive*}

cleanupTests
