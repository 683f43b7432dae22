namespace eval sizer::noise {}

# OUTPUT NOISE BY DEVICE
# The noise bench integrates the noise at vout from 100 Hz to 100 kHz with one
# point a summary, so ngspice also gives the integrated output noise of each device
# and of each of its generators, and the bench prints them all to noise_parts.txt:
# "onoise_total.PATH = VALUE" (SKY130) or "onoise_total_PATH = VALUE" (SG13G2 through
# OSDI), where PATH ends on one of the kit's device models for a device's total and
# runs on past it (.id, _flicker and the like) for its generators. A device is the
# root-sum-square of its generators: the totals that OSDI prints for SG13G2 devices
# read about 250 times their generators' sum (1.13 mV against 4.6 uV for one unit of
# M1 at tt, 10 mA), while on SKY130 the two agree. A device without generator lines
# takes its total. Returns a dict of PATH to volts rms. A line that does not read, a
# value that is not a noise voltage, or a file with no device at all fails.
proc sizer::noise::parts {text models} {
    set totals [dict create]
    set squares [dict create]
    foreach entry [lines $text $models] {
        lassign $entry path generator value
        if {$generator eq ""} {
            dict set totals $path $value
        } else {
            dict set squares $path [expr {([dict exists $squares $path] ? [dict get $squares $path] : 0.0) + $value * $value}]
        }
    }
    set parts [dict create]
    dict for {path value} $totals {
        dict set parts $path [expr {[dict exists $squares $path] ? sqrt([dict get $squares $path]) : $value}]
    }
    dict for {path square} $squares {
        if {![dict exists $parts $path]} { dict set parts $path [expr {sqrt($square)}] }
    }
    if {![dict size $parts]} {
        error "the noise parts name no device of [join $models {, }]"
    }
    return $parts
}

# Each device's root-sum-square of only the generators named in $names (such as
# the channel's thermal noise, id on SKY130 and idid on SG13G2), as a dict of PATH to
# volts rms. A file with no such generator fails.
proc sizer::noise::generators {text models names} {
    set squares [dict create]
    foreach entry [lines $text $models] {
        lassign $entry path generator value
        if {$generator in $names} {
            dict set squares $path [expr {([dict exists $squares $path] ? [dict get $squares $path] : 0.0) + $value * $value}]
        }
    }
    if {![dict size $squares]} {
        error "the noise parts hold no generator [join $names {, }]"
    }
    dict map {path square} $squares {expr {sqrt($square)}}
}

# The lines of the parts that name a device of one of the models, each {PATH
# GENERATOR VALUE}, the generator empty for a device's total. The output total and
# the lines of other elements are passed over; an onoise line that does not read, or
# a value that is not a noise voltage, fails.
proc sizer::noise::lines {text models} {
    set entries {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![string match onoise_total* $line]} continue
        if {![regexp {^onoise_total(?:[._](\S+))?\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "noise parts line $number does not read: $line"
        }
        if {$name eq ""} continue
        foreach model $models {
            set at [string first $model $name]
            if {$at < 0} continue
            if {![string is double -strict $value] || $value < 0} {
                error "noise parts line $number: $name is not a noise voltage: $value"
            }
            set end [expr {$at + [string length $model]}]
            lappend entries [list [string range $name 0 $end-1] [string range $name $end+1 end] $value]
            break
        }
    }
    return $entries
}

# The root-sum-square of the devices whose path matches one of the glob patterns;
# no such device fails.
proc sizer::noise::share {parts patterns} {
    set sum 0.0
    set found 0
    dict for {path value} $parts {
        foreach pattern $patterns {
            if {[string match $pattern $path]} {
                set sum [expr {$sum + $value * $value}]
                incr found
                break
            }
        }
    }
    if {!$found} {
        error "no device of the noise parts matches [join $patterns {, }]"
    }
    expr {sqrt($sum)}
}

# The input pair's devices in the regulator: every unit of M1 and M2 in the
# amplifier, whatever its stack.
proc sizer::noise::pair_patterns {} {
    list *xdut.xamp.xm1.* *xdut.xamp.xm1_* *xdut.xamp.xm2.* *xdut.xamp.xm2_*
}
