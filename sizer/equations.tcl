namespace eval sizer::eq {}

# Design equations of the reference paper, Sections III and IV, in its terms.

# Eq. (1): VOUT = (RF1 + RF2) / RF2 * VREF, with beta = RF2 / (RF1 + RF2).
proc sizer::eq::output_voltage {vref beta} {
    if {$beta <= 0 || $beta > 1} {
        error "feedback factor out of range: $beta"
    }
    expr {$vref / double($beta)}
}

# R_OUT: the load, the feedback network and roP in parallel. An empty entry is open.
proc sizer::eq::parallel {args} {
    set conductance 0.0
    foreach resistance $args {
        if {$resistance eq ""} continue
        if {$resistance <= 0} {
            error "resistance must be positive: $resistance"
        }
        set conductance [expr {$conductance + 1.0 / $resistance}]
    }
    if {$conductance == 0} {
        error "no resistance given"
    }
    expr {1.0 / $conductance}
}

# Eq. (4) and (5): A_Pdd(0) = (gmP + 1/roP) R_OUT and A_P(0) = -gmP R_OUT.
proc sizer::eq::pass_gains {gmp rop rout} {
    list [expr {($gmp + 1.0 / $rop) * $rout}] [expr {-$gmp * $rout}]
}

# Eq. (6): PSR = R_OUT [1/roP + gmP (1 - A_EAdd)] / (1 - beta gmP R_OUT A_EA).
proc sizer::eq::psr_dc {gmp rop rout beta aea aeadd} {
    set denominator [expr {1.0 - $beta * $gmp * $rout * $aea}]
    if {$denominator == 0} {
        error "loop gain of exactly one"
    }
    expr {$rout * (1.0 / $rop + $gmp * (1.0 - $aeadd)) / $denominator}
}

# Eq. (7): v_out3 / v_in = ro13 / (ro13 + 1/gm14), the ripple at the MP gate over
# the input ripple.
proc sizer::eq::subtractor_gain {ro13 gm14} {
    expr {$ro13 / ($ro13 + 1.0 / $gm14)}
}

# FOLDED CASCODE (Section IV-B)
# gm1 times the output resistance, with the cascode M6 over M4 and M2 in parallel,
# and the cascode M8 over the mirror device M10.
proc sizer::eq::folded_cascode_gain {gm1 ro2 ro4 gm6 ro6 gm8 ro8 ro10} {
    set up [expr {$ro6 + (1.0 + $gm6 * $ro6) * [parallel $ro4 $ro2]}]
    set down [expr {$ro8 + (1.0 + $gm8 * $ro8) * $ro10}]
    expr {$gm1 * [parallel $up $down]}
}

# WIDEBAND STAGE (Section IV-B)
# M11 drives the diode M12, whose conductance sets gain and pole. Returns the
# magnitude of the gain and the output pole in Hz.
proc sizer::eq::wideband_stage {gm11 gm12 gout cout} {
    set conductance [expr {$gm12 + $gout}]
    list [expr {$gm11 / $conductance}] [expr {$conductance / (2 * acos(-1) * $cout)}]
}

# Output conductance of a cascode whose source sees the conductance $below.
proc sizer::eq::cascoded {below gm gds} {
    expr {$gds * $below / ($gm + $gds + $below)}
}

# A pole from a conductance and a capacitance, in Hz.
proc sizer::eq::pole {conductance capacitance} {
    if {$capacitance <= 0} {
        error "capacitance must be positive: $capacitance"
    }
    expr {$conductance / (2 * acos(-1) * $capacitance)}
}
