namespace eval sizer::bias {}

# BIAS DEVICES
# The bias block's devices are the choices named MB... or MS... with a count in
# parallel (_m) and in series (_series). MBR's series count is the sizer's: it sets
# the reference current.
proc sizer::bias::names {choices} {
    set names {}
    foreach key [dict keys $choices] {
        if {[regexp {^(M[BS][A-Z0-9]*)_m$} $key -> name]} {
            lappend names $name
        }
    }
    if {"MBR" ni $names || "MBP2" ni $names || "MBN4" ni $names} {
        error "the choices draw no bias block (MBR, MBP2 and MBN4 are needed)"
    }
    lsort $names
}

# Counts of every bias device, with MBR's series count given.
proc sizer::bias::counts {choices series} {
    set counts [dict create]
    foreach name [names $choices] {
        dict set counts ${name}_m [dict get $choices ${name}_m]
        if {$name eq "MBR"} {
            dict set counts MBR_series $series
        } elseif {![dict exists $choices ${name}_series]} {
            error "the choices give no series count for $name"
        } else {
            dict set counts ${name}_series [dict get $choices ${name}_series]
        }
    }
    return $counts
}

# BENCH
# The bias block alone at one corner. A replica of one mirror unit (one unit wide,
# load_series long) on pbias and one on nbias, their drains held at half the
# supply, give the current that each unit of M3, M4, MB2 and MT carries.
proc sizer::bias::deck {kit corner netlist choices} {
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    set series [expr {int([dict get $choices load_series])}]
    set w [dict get $choices unit_w]
    set l [dict get $choices unit_l]
    set circuit [list ".include [file normalize $netlist]" "vin vin 0 $vdd" \
        "xdut vin 0 nbias pbias vcp vcn ldo_bias_$kit" "vrp rp 0 $half" "vrn rn 0 $half"]
    foreach {kind name gate drain rail} [list pfet p pbias rp vin nfet n nbias rn 0] {
        set top $drain
        for {set index 1} {$index <= $series} {incr index} {
            set bottom [expr {$index == $series ? $rail : "r${name}_$index"}]
            set body [expr {$kind eq "pfet" ? "vin" : "0"}]
            lappend circuit "xr${name}_$index $top $gate $bottom $body [sizer::kit::instance $kit $kind $w $l]"
            set top $bottom
        }
    }
    set control [list "op" \
        "let ip = abs(i(vrp))" "let in = abs(i(vrn))" "let block = -i(vin) - ip" \
        "echo \"fig: unit_p = \$&ip\"" "echo \"fig: unit_n = \$&in\"" "echo \"fig: block = \$&block\"" \
        "echo \"fig: vcp = \$&v(vcp)\"" "echo \"fig: vcn = \$&v(vcn)\"" "echo \"fig: nbias = \$&v(nbias)\""]
    sizer::spice::deck "bias block, [dict get $corner name]" $kit $corner 0 $circuit $control
}

# START-UP
# The same bench with vin ramping from 0 to the corner's supply in 10 us: the unit
# current at 100 us, and the current of the start-up devices MS1 and MS4 there.
proc sizer::bias::startup_deck {kit corner netlist choices} {
    set vdd [dict get $corner vdd]
    set lines [split [deck $kit $corner $netlist $choices] \n]
    # SG13G2 stops on a too small time step with the default tolerances, so the ramp
    # runs with gear integration and a tighter charge tolerance on both kits
    set circuit {}
    foreach line $lines {
        if {[string match ".include *" $line]} {
            lappend circuit ".option gmin=1e-12 method=gear abstol=1e-14 chgtol=1e-16"
        }
        if {[string match "vin vin 0 *" $line]} {
            set line "vin vin 0 pwl(0 0 10u $vdd)"
        }
        if {$line eq ".control"} break
        lappend circuit $line
    }
    lassign [lindex [sizer::kit::get $kit probe] 1] id
    set ms1 [sizer::op::probe $kit xdut.[first_unit MS1 $choices] [sizer::kit::get $kit pfet] $id]
    set ms4 [sizer::op::probe $kit xdut.[first_unit MS4 $choices] [sizer::kit::get $kit pfet] $id]
    set control [list "save all $ms1 $ms4" "tran 0.1u 100u" \
        "let ip = abs(i(vrp))" \
        "let ms1 = abs($ms1)" \
        "let ms4 = abs($ms4)" \
        "meas tran started find ip at=100u" \
        "meas tran startup_ms1 find ms1 at=100u" \
        "meas tran startup_ms4 find ms4 at=100u" \
        "echo \"fig: started = \$&started\"" \
        "echo \"fig: startup_ms1 = \$&startup_ms1\"" \
        "echo \"fig: startup_ms4 = \$&startup_ms4\""]
    join [concat $circuit [list ".control"] $control [list ".endc" ".end"]] \n
}

# The instance of the first unit of a device as xschem/draw.tcl names it: the device
# itself when it is one unit in series, NAME_1 in a stack.
proc sizer::bias::first_unit {name choices} {
    set series [dict get $choices ${name}_series]
    string tolower [expr {$series == 1 ? "x$name" : "x${name}_1"}]
}

proc sizer::bias::figures {text where} {
    set figures [sizer::spice::figures $text {unit_p unit_n block vcp vcn nbias} $where]
    foreach key {unit_p unit_n block} {
        if {[dict get $figures $key] <= 0} {
            error "$where: $key is [dict get $figures $key]"
        }
    }
    return $figures
}

# RUNS
# The bias schematic drawn from the candidate counts, and one deck of the given
# builder (deck or startup_deck) run at each named corner. Returns each corner's output.
proc sizer::bias::outputs {kit choices series corners work jobs builder} {
    set folder [file join $work mbr_$series]
    set netlist [sizer::decks::cell_netlist $kit [dict merge [dict create kit $kit unit_w [dict get $choices unit_w] \
        unit_l [dict get $choices unit_l]] [counts $choices $series]] ldo_bias_$kit [file join $folder bias.spice]]
    set dirs {}
    foreach name $corners {
        set dir [file join $folder ${builder}_$name]
        file delete -force $dir
        sizer::spice::prepare $dir $kit [$builder $kit [sizer::limits::kit_corner $kit $name] $netlist $choices]
        lappend dirs $dir
    }
    set outputs [sizer::spice::run $dirs $jobs]
    set result [dict create]
    foreach name $corners dir $dirs {
        dict set result $name [dict get $outputs $dir]
    }
    return $result
}

proc sizer::bias::run {kit choices series corners work jobs} {
    set result [dict create]
    dict for {name text} [outputs $kit $choices $series $corners $work $jobs deck] {
        dict set result $name [figures $text "bias run $name, MBR of $series"]
    }
    return $result
}

# MBR's series count whose unit current at tt is nearest the reference. The
# current falls as MBR grows, so a bisection over the count settles it.
proc sizer::bias::search {kit choices work jobs} {
    set target [dict get $choices bias_reference]
    set low 1
    set high 128
    set currents [dict create]
    foreach count [list $low $high] {
        dict set currents $count [dict get [run $kit $choices $count tt $work $jobs] tt unit_p]
    }
    if {[dict get $currents $low] < $target || [dict get $currents $high] > $target} {
        error [format "no MBR from %d to %d units gives %.3g A at tt (%.3g A to %.3g A)" $low $high $target \
            [dict get $currents $low] [dict get $currents $high]]
    }
    for {set step 0} {$high - $low > 1 && $step < 10} {incr step} {
        set middle [expr {($low + $high) / 2}]
        set current [dict get [run $kit $choices $middle tt $work $jobs] tt unit_p]
        dict set currents $middle $current
        if {$current > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    nearest $currents $target
}

# The count whose current is nearest the target, of a dict of count to current.
proc sizer::bias::nearest {currents target} {
    set best ""
    dict for {count current} $currents {
        set miss [expr {abs($current - $target)}]
        if {$best eq "" || $miss < [lindex $best 1]} {
            set best [list $count $miss]
        }
    }
    if {$best eq ""} {
        error "no bias run to pick from"
    }
    lindex $best 0
}

# Each corner's factor on the reference and the block's own supply current, and
# the start-up from a ramp of vin: the unit current at 100 us over its DC value,
# and the current left in the start-up devices.
proc sizer::bias::corners {kit choices series work jobs} {
    set target [dict get $choices bias_reference]
    set names [sizer::limits::corner_names $kit]
    set runs [run $kit $choices $series $names $work $jobs]
    set result [dict create]
    dict for {name text} [outputs $kit $choices $series $names $work $jobs startup_deck] {
        set figures [dict get $runs $name]
        set startup [sizer::spice::figures $text {started startup_ms1 startup_ms4} "start-up run $name"]
        dict set result $name [dict merge $figures [dict create factor [expr {[dict get $figures unit_p] / $target}] \
            started [expr {[dict get $startup started] / [dict get $figures unit_p]}] \
            startup [expr {[dict get $startup startup_ms1] + [dict get $startup startup_ms4]}]]]
    }
    return $result
}

# A start-up that settles within 1 % of the DC current and leaves under 1 % of the
# reference in the start-up devices.
proc sizer::bias::started {entry reference} {
    expr {abs([dict get $entry started] - 1.0) <= 0.01 && [dict get $entry startup] <= 0.01 * $reference}
}
