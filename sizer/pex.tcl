namespace eval sizer::pex {
    variable units {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    variable passes 50                       ;# k-means passes at most
    variable weakest 1e-9                    ;# a conductance under this share of its node's total is left out

    # how far the coarse network may lie from the whole one
    variable drop_share 0.10                 ;# each spine drop at the heavy load
    variable margin_deg 1.0                  ;# margin of the loop around MP
    variable crossover_share 0.05            ;# its crossover
}

# NETLIST
proc sizer::pex::number {text} {
    variable units
    if {[string is double -strict $text]} { return $text }
    if {[regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])$} $text -> value unit]} {
        return [expr {$value * [dict get $units [string tolower $unit]]}]
    }
    error "not a number: $text"
}

# A file's whole text; one that can't be read is an error naming what it is.
proc sizer::pex::text_of {path what} {
    if {![file readable $path]} {
        error "$what not found: $path"
    }
    set fh [open $path]
    set text [::read $fh]
    close $fh
    return $text
}

# The subcircuit of an extracted cell: its name, its ports, its kit devices (name,
# nodes, model and parameters), its resistors and capacitors (name, two nodes,
# value). Lines outside the subcircuit are passed over.
proc sizer::pex::read {path} {
    set text [text_of $path "extracted netlist"]
    regsub -all {\n\+} $text { } text

    set cell ""
    set inside 0
    set devices {}
    set resistors {}
    set capacitors {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} continue
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {$cell ne ""} { error "$path:$number: a second subcircuit" }
            set cell [lindex $words 1]
            set ports [lrange $words 2 end]
            set inside 1
            continue
        }
        if {!$inside} continue
        if {$head eq ".ends"} {
            set inside 0
            continue
        }
        switch -- [string index $head 0] {
            x {
                set first [lsearch -glob $words *=*]
                if {$first < 0} { set first [llength $words] }
                if {$first < 4} { error "$path:$number: garbled device: $line" }
                lappend devices [list [lindex $words 0] [lrange $words 1 $first-2] [lindex $words $first-1] \
                    [lrange $words $first end]]
            }
            r - c {
                if {[llength $words] != 4 || [catch {number [lindex $words 3]} value] || $value < 0
                        || ($value == 0 && [string index $head 0] eq "r")} {
                    error "$path:$number: garbled element: $line"
                }
                # Magic writes a coupling below its last digit as a capacitor of 0.
                if {$value == 0} continue
                set entry [list [lindex $words 0] [lindex $words 1] [lindex $words 2] $value]
                if {[string index $head 0] eq "r"} {
                    lappend resistors $entry
                } else {
                    lappend capacitors $entry
                }
            }
            default { error "$path:$number: element of an unknown kind: $line" }
        }
    }
    if {$cell eq ""} { error "$path: no subcircuit" }
    if {$inside} { error "$path: the subcircuit has no .ends" }
    if {![llength $devices]} { error "$path: no devices" }
    dict create cell $cell ports $ports devices $devices resistors $resistors capacitors $capacitors
}

# NETS
# The resistors split the nodes into nets. Returns a dict of node to the net's
# first node, found by union with path halving.
proc sizer::pex::nets {resistors} {
    set parent [dict create]
    foreach resistor $resistors {
        lassign $resistor name a b
        foreach node [list $a $b] {
            if {![dict exists $parent $node]} { dict set parent $node $node }
        }
        set a [root parent $a]
        set b [root parent $b]
        if {$a ne $b} { dict set parent $a $b }
    }
    set net [dict create]
    foreach node [dict keys $parent] {
        dict set net $node [root parent $node]
    }
    return $net
}

proc sizer::pex::root {parentVar node} {
    upvar 1 $parentVar parent
    while {[dict get $parent $node] ne $node} {
        set up [dict get $parent [dict get $parent $node]]
        dict set parent $node $up
        set node $up
    }
    return $node
}

proc sizer::pex::net_of {net node} {
    expr {[dict exists $net $node] ? [dict get $net $node] : $node}
}

# FINGERS
# The fingers of the pass device: devices with one channel node on the net of the
# source port and the other on that of the drain port, and the gate on the gate
# port's net. Each is {index source gate drain bulk}, with the channel nodes put
# in that order whichever way round the extraction wrote them.
proc sizer::pex::fingers {network net source gate drain} {
    foreach port [list $source $gate $drain] {
        if {$port ni [dict get $network ports]} {
            error "[dict get $network cell] has no port $port"
        }
    }
    set fingers {}
    set index -1
    foreach device [dict get $network devices] {
        incr index
        lassign $device name nodes
        if {[llength $nodes] != 4} continue
        lassign $nodes d g s b
        if {[net_of $net $g] ne [net_of $net $gate]} continue
        if {[net_of $net $s] eq [net_of $net $source] && [net_of $net $d] eq [net_of $net $drain]} {
            lappend fingers [list $index $s $g $d $b]
        } elseif {[net_of $net $d] eq [net_of $net $source] && [net_of $net $s] eq [net_of $net $drain]} {
            lappend fingers [list $index $d $g $s $b]
        }
    }
    if {![llength $fingers]} {
        error "[dict get $network cell] has no device between $source and $drain with its gate on $gate"
    }
    return $fingers
}

# LINEAR RUNS
# The wiring alone in ngspice, with the nodes renamed as $rename gives. Sources is
# a dict of source name to node and kind (v or i); each run of $runs is a list of
# sources and values, every other source at zero. Returns for each run a dict of
# every printed name (node voltages and source currents, as name#branch) to its
# value.
proc sizer::pex::solve {resistors rename sources runs work} {
    file mkdir $work
    set lines [list "* wiring of an extracted cell"]
    set count 0
    foreach resistor $resistors {
        lassign $resistor name a b value
        if {[dict exists $rename $a]} { set a [dict get $rename $a] }
        if {[dict exists $rename $b]} { set b [dict get $rename $b] }
        if {$a eq $b} continue
        lappend lines "r[incr count] $a $b $value"
    }
    dict for {name source} $sources {
        lassign $source node kind
        lappend lines "$kind$name $node 0 dc 0"
    }
    lappend lines .control "set numdgt=12" "option klu"
    foreach run $runs {
        foreach {name value} $run {
            lappend lines "alter [lindex [dict get $sources $name] 1]$name dc=$value"
        }
        lappend lines op "print all" "echo end of run"
        foreach {name value} $run {
            lappend lines "alter [lindex [dict get $sources $name] 1]$name dc=0"
        }
    }
    lappend lines .endc .end
    set fh [open [file join $work deck.sp] w]
    puts $fh [join $lines \n]
    close $fh
    set fh [open [file join $work .spiceinit] w]
    puts $fh "set num_threads=1"
    close $fh
    set output [dict get [sizer::spice::run [list $work]] $work]
    set results {}
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error} $line] || [string match "*simulation(s) aborted*" $line]} {
            error "ngspice failed on the wiring in $work: $line"
        }
        if {[string trim $line] eq "end of run"} {
            lappend results $values
            set values [dict create]
        } elseif {[regexp {^(\S+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    if {[llength $results] != [llength $runs]} {
        error "ngspice gave [llength $results] of [llength $runs] runs on the wiring in $work"
    }
    return $results
}

# POSITIONS
# Where each finger sits in the wiring: with every port at ground and each finger
# drawing the same current from its source, drain and gate nodes, the voltage of
# each of the three, over the greatest of its kind. Fingers alike in all three
# share their drops at DC and their place on the gate line.
proc sizer::pex::positions {network fingers work} {
    set sources [dict create]
    foreach port [dict get $network ports] {
        dict set sources port_$port [list $port v]
    }
    set run {}
    set count 0
    foreach finger $fingers {
        foreach node [lrange $finger 1 3] {
            dict set sources t[incr count] [list $node i]
            lappend run t$count 1e-6
        }
    }
    set values [lindex [solve [dict get $network resistors] {} $sources [list $run] $work] 0]
    set rows {}
    foreach finger $fingers {
        set row {}
        foreach node [lrange $finger 1 3] {
            if {![dict exists $values $node]} {
                error "the wiring gives no voltage at $node"
            }
            lappend row [expr {abs([dict get $values $node])}]
        }
        lappend rows $row
    }
    set greatest {0 0 0}
    foreach row $rows {
        set greatest [lmap value $row most $greatest {expr {max($value, $most)}}]
    }
    set greatest [lmap most $greatest {expr {$most > 0 ? $most : 1.0}}]
    lmap row $rows {lmap value $row most $greatest {expr {$value / $most}}}
}

# GROUPS
# K-means of the positions into $count groups. The first centres are fingers
# evenly spaced in the order of their gate position, so the result is the same on
# every run. Returns the groups as lists of indices into the positions, none empty.
proc sizer::pex::groups {positions count} {
    variable passes
    set total [llength $positions]
    if {$count < 1 || $count > $total} {
        error "$count groups of $total fingers"
    }
    set order [lsort -real -indices [lmap position $positions {lindex $position 1}]]
    set centres {}
    for {set group 0} {$group < $count} {incr group} {
        lappend centres [lindex $positions [lindex $order [expr {($group * $total + $total / 2) / $count}]]]
    }
    set members {}
    for {set pass 0} {$pass < $passes} {incr pass} {
        set next [lrepeat $count {}]
        set index 0
        foreach position $positions {
            set best 0
            set nearest Inf
            set group 0
            foreach centre $centres {
                set distance 0.0
                foreach a $position b $centre { set distance [expr {$distance + ($a - $b) ** 2}] }
                if {$distance < $nearest} {
                    set nearest $distance
                    set best $group
                }
                incr group
            }
            lset next $best [concat [lindex $next $best] $index]
            incr index
        }
        if {$next eq $members} break
        set members $next
        set centres [lmap group $members centre $centres {
            if {![llength $group]} { set centre } else {
                set sum {0 0 0}
                foreach index $group {
                    set sum [lmap s $sum v [lindex $positions $index] {expr {$s + $v}}]
                }
                lmap s $sum {expr {$s / [llength $group]}}
            }
        }]
    }
    lsearch -all -inline -not -exact $members {}
}

# REDUCTION
# The wiring reduced exactly onto its kept nodes: the nodes in each list of
# $joined taken as one node (its name first in the list), and the nodes of
# $kept as themselves. Parts of the wiring that reach no kept node are left out.
# Returns the conductances between kept nodes, {a b siemens}, and for every other
# node the kept node that it follows most (where its capacitance goes).
proc sizer::pex::reduce {resistors joined kept work} {
    variable weakest
    set rename [dict create]
    set names $kept
    foreach list $joined {
        set name [lindex $list 0]
        lappend names $name
        foreach node $list { dict set rename $node $name }
    }
    foreach name $kept { dict set rename $name $name }

    # drop the parts that no kept node reaches
    set renamed [lmap resistor $resistors {
        lassign $resistor element a b value
        if {[dict exists $rename $a]} { set a [dict get $rename $a] }
        if {[dict exists $rename $b]} { set b [dict get $rename $b] }
        list $element $a $b $value
    }]
    set net [nets $renamed]
    set reached [dict create]
    foreach name $names {
        if {![dict exists $net $name]} {
            error "kept node $name has no wiring"
        }
        dict set reached [dict get $net $name] 1
    }
    set wiring [lmap resistor $renamed {
        if {![dict exists $reached [dict get $net [lindex $resistor 1]]]} continue
        set resistor
    }]

    set sources [dict create]
    set index 0
    foreach name $names {
        dict set sources k[incr index] [list $name v]
    }
    set runs [lmap key [dict keys $sources] {list $key 1}]
    set results [solve $wiring {} $sources $runs $work]

    # With one kept node at 1 V and the others at ground, the current out of each
    # other node's source is its conductance to the first.
    set conductances {}
    set total [dict create]
    foreach key [dict keys $sources] result $results {
        dict set total $key [expr {-[dict get $result v$key#branch]}]
    }
    foreach key [dict keys $sources] result $results {
        set a [lindex [dict get $sources $key] 0]
        foreach other [dict keys $sources] {
            set b [lindex [dict get $sources $other] 0]
            if {[string compare $a $b] >= 0} continue
            set siemens [dict get $result v$other#branch]
            if {$siemens <= $weakest * min([dict get $total $key], [dict get $total $other])} continue
            lappend conductances [list $a $b $siemens]
        }
    }

    # the kept node that each other node follows most
    set follows [dict create]
    set best [dict create]
    foreach key [dict keys $sources] result $results {
        set name [lindex [dict get $sources $key] 0]
        dict for {node value} $result {
            if {[string match *#branch $node] || [dict exists $rename $node]} continue
            if {![dict exists $best $node] || $value > [dict get $best $node]} {
                dict set best $node $value
                dict set follows $node $name
            }
        }
    }
    list $conductances $follows
}

# PARALLEL DEVICES
# The other devices that the layout draws in parallel, such as the helper's copies
# and units beside M14: devices of one model and shape whose channel nodes, gate
# and bulk lie on the same nets. Each set of two or more is {index source gate drain
# bulk} a device, the channel nodes put in the order of their nets' names, so that
# the whole set faces one way. Devices in $skip (the pass device's fingers) are left
# out.
proc sizer::pex::parallel {network net skip} {
    set sets [dict create]
    set index -1
    foreach device [dict get $network devices] {
        incr index
        if {$index in $skip} continue
        lassign $device name nodes kind parameters
        if {[llength $nodes] != 4} continue
        set shape {}
        foreach key {w l} {
            foreach parameter $parameters {
                if {[regexp "^$key=(\\S+)$" $parameter -> value]} {
                    lappend shape [number $value]
                }
            }
        }
        lassign $nodes d g s b
        set ends [lsort [list [net_of $net $d] [net_of $net $s]]]
        if {[lindex $ends 0] eq [lindex $ends 1]} continue
        if {[net_of $net $d] eq [lindex $ends 0]} {
            set member [list $index $d $g $s $b]
        } else {
            set member [list $index $s $g $d $b]
        }
        dict lappend sets [list $kind $shape $ends [net_of $net $g] [net_of $net $b]] $member
    }
    set result {}
    dict for {key members} $sets {
        if {[llength $members] > 1} {
            lappend result $members
        }
    }
    return $result
}

# OUTPUT
# The coarse subcircuit: one device a group with the count of its fingers, the
# other devices as extracted, one resistor a kept conductance, and the
# capacitances moved to the kept nodes and joined where they fall in parallel.
proc sizer::pex::write {network fingers groups rename conductances follows path title} {
    set devices [dict get $network devices]
    set lines [list "* $title" ".subckt [dict get $network cell] [join [dict get $network ports]]"]
    set number 0
    set grouped [dict create]
    foreach group $groups {
        incr number
        set sums [dict create ad 0 as 0 pd 0 ps 0]
        set shape ""
        set model ""
        foreach index $group {
            lassign [lindex $fingers $index] device source gate drain
            lassign [lindex $devices $device] name nodes kind parameters
            dict set grouped $device 1
            set values [dict create]
            foreach parameter $parameters {
                if {![regexp {^([a-z]+)=(\S+)$} $parameter -> key value]} {
                    error "$name: garbled parameter $parameter"
                }
                dict set values $key [number $value]
            }
            # drain and source areas follow the nodes, which the extraction may have swapped
            if {[lindex $nodes 0] ne $drain} {
                foreach {a b} {ad as pd ps} {
                    if {[dict exists $values $a] && [dict exists $values $b]} {
                        set swap [dict get $values $a]
                        dict set values $a [dict get $values $b]
                        dict set values $b $swap
                    }
                }
            }
            foreach key {ad as pd ps} {
                if {![dict exists $values $key]} { error "$name has no $key" }
                dict set sums $key [expr {[dict get $sums $key] + [dict get $values $key]}]
            }
            foreach key {w l} {
                if {![dict exists $values $key]} { error "$name has no $key" }
            }
            set this [list [dict get $values w] [dict get $values l]]
            if {$shape eq ""} {
                set shape $this
                set model $kind
            } elseif {$shape ne $this || $model ne $kind} {
                error "$name differs from the other fingers of its group: $kind $this against $model $shape"
            }
        }
        set count [llength $group]
        set nodes [lmap node [lrange [lindex $fingers [lindex $group 0]] 1 3] {dict get $rename $node}]
        lassign $nodes source gate drain
        # the pass device's bulk is its source net; a group of parallel devices
        # elsewhere has its bulk nodes joined too
        set bulk [lindex $fingers [lindex $group 0] 4]
        set bulk [expr {[dict exists $rename $bulk] ? [dict get $rename $bulk] : $source}]
        set line "xg$number $drain $gate $source $bulk $model"
        foreach key {ad pd as ps} {
            append line [format " %s=%.6g" $key [expr {[dict get $sums $key] / $count}]]
        }
        append line [format " w=%g l=%g mult=%d m=%d" {*}$shape $count $count]
        lappend lines $line
    }
    set index -1
    foreach device $devices {
        incr index
        if {[dict exists $grouped $index]} continue
        lassign $device name nodes kind parameters
        set nodes [lmap node $nodes {expr {[dict exists $rename $node] ? [dict get $rename $node] : $node}}]
        lappend lines "$name [join $nodes] $kind [join $parameters]"
    }

    set number 0
    foreach conductance $conductances {
        lassign $conductance a b siemens
        lappend lines [format "r%d %s %s %.6g" [incr number] $a $b [expr {1.0 / $siemens}]]
    }

    set joined [dict create]
    foreach capacitor [dict get $network capacitors] {
        lassign $capacitor name a b farads
        set ends {}
        foreach node [list $a $b] {
            if {[dict exists $rename $node]} {
                set node [dict get $rename $node]
            } elseif {[dict exists $follows $node]} {
                set node [dict get $follows $node]
            }
            lappend ends $node
        }
        if {[lindex $ends 0] eq [lindex $ends 1]} continue
        set key [lsort $ends]
        dict set joined $key [expr {([dict exists $joined $key] ? [dict get $joined $key] : 0) + $farads}]
    }
    set number 0
    dict for {ends farads} $joined {
        lappend lines [format "c%d %s %s %.6g" [incr number] {*}$ends $farads]
    }
    lappend lines .ends
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts $fh [join $lines \n]
    close $fh
    dict size $joined
}

# LUMPED CAPACITANCES
# Magic's resistance extraction adds a capacitance to the substrate at every node
# of its network, which came to about nine times that of the plain extraction on
# the pass cell. So the wiring takes the plain extraction's capacitances, each on
# its net's port, or on the first node of a net without one.
proc sizer::pex::lumped {network plain} {
    set ports [dict get $network ports]
    set first [dict create]
    foreach resistor [dict get $network resistors] {
        foreach node [lrange $resistor 1 2] {
            set name [lindex [split $node .] 0]
            if {![dict exists $first $name] || [string compare $node [dict get $first $name]] < 0} {
                dict set first $name $node
            }
        }
    }
    foreach device [dict get $network devices] {
        foreach node [lindex $device 1] {
            set name [lindex [split $node .] 0]
            if {![dict exists $first $name]} { dict set first $name $node }
        }
    }
    lmap capacitor [dict get $plain capacitors] {
        lassign $capacitor name a b farads
        set ends {}
        foreach node [list $a $b] {
            set node [string trimright $node #]
            if {$node in $ports} {
                lappend ends $node
            } elseif {[dict exists $first $node]} {
                lappend ends [dict get $first $node]
            } else {
                lappend ends $node
            }
        }
        list $name {*}$ends $farads
    }
}

# The whole network as it is read, for the comparison with the coarse one.
proc sizer::pex::write_whole {network path title} {
    set lines [list "* $title" ".subckt [dict get $network cell] [join [dict get $network ports]]"]
    foreach device [dict get $network devices] {
        lassign $device name nodes kind parameters
        lappend lines "$name [join $nodes] $kind [join $parameters]"
    }
    foreach element [concat [dict get $network resistors] [dict get $network capacitors]] {
        lappend lines [join $element]
    }
    lappend lines .ends
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts $fh [join $lines \n]
    close $fh
}

# COARSE NETWORK
# The whole reduction of one extracted cell; returns the number of devices,
# resistors and capacitors written.
proc sizer::pex::build {full out count work {source vin} {gate gate} {drain vout} {ground {}} {lumped ""} {whole ""}} {
    set network [read $full]
    if {$lumped ne ""} {
        dict set network capacitors [lumped $network [read $lumped]]
    }

    # the substrate nodes named as ground go to node 0, with the resistors that tie them there
    set ground [concat $ground 0]
    set resistors {}
    foreach resistor [dict get $network resistors] {
        lassign $resistor name a b
        set low [expr {($a in $ground) + ($b in $ground)}]
        if {$low == 2} continue
        if {$low == 1} {
            error "$name joins the wiring to ground: $resistor"
        }
        lappend resistors $resistor
    }
    dict set network resistors $resistors
    dict set network capacitors [lmap capacitor [dict get $network capacitors] {
        lassign $capacitor name a b farads
        list $name [expr {$a in $ground ? 0 : $a}] [expr {$b in $ground ? 0 : $b}] $farads
    }]
    if {$whole ne ""} {
        write_whole $network $whole "[dict get $network cell], the wiring of [file tail $full][expr {$lumped eq "" ? "" : " with the capacitances of [file tail $lumped]"}], by layout/coarse.tcl"
    }
    set net [nets $resistors]
    set fingers [fingers $network $net $source $gate $drain]
    set positions [positions $network $fingers [file join $work positions]]
    set groups [groups $positions $count]
    set passing [llength $groups]
    set own [lmap finger $fingers {lindex $finger 0}]
    set mp $fingers

    # the other devices drawn in parallel, each set one group after the pass
    # device's, so that their wiring, which carries a few uA, keeps no node a device
    foreach members [parallel $network $net $own] {
        set group {}
        foreach member $members {
            lappend group [llength $fingers]
            lappend fingers $member
        }
        lappend groups $group
    }

    # joined nodes: a node that fingers of two groups share stays with the first
    set ports [dict get $network ports]
    set rename [dict create]
    set joined {}
    set heads {}
    set number 0
    foreach group $groups {
        incr number
        if {$number <= $passing} {
            foreach which {1 2 3} port [list $source $gate $drain] {
                set name ${port}_$number
                set members [list $name]
                foreach index $group {
                    set node [lindex $fingers $index $which]
                    if {$node in $ports} {
                        error "a finger's terminal is the port $node itself"
                    }
                    if {![dict exists $rename $node]} {
                        dict set rename $node $name
                        lappend members $node
                    }
                }
                dict set rename $name $name
                lappend joined $members
            }
            continue
        }
        # a parallel set: each terminal's nodes joined, under the port's name where
        # one of them is a port; a terminal whose nodes an earlier group took
        # stays with it
        foreach which {1 2 3 4} tag {s g d b} {
            set nodes [lsort -unique [lmap index $group {lindex $fingers $index $which}]]
            set name h${number}_$tag
            foreach node $nodes {
                if {$node in $ports && ![dict exists $rename $node]} { set name $node }
            }
            set members [list $name]
            foreach node $nodes {
                if {$node ne $name && ![dict exists $rename $node]} {
                    dict set rename $node $name
                    lappend members $node
                }
            }
            if {[llength $members] > 1} {
                dict set rename $name $name
                lappend joined $members
                lappend heads $name
            }
        }
    }
    foreach finger $mp {
        set bulk [lindex $finger 4]
        if {[net_of $net $bulk] ne [net_of $net $source]} {
            error "the bulk $bulk of a finger is not on the net of $source"
        }
    }

    # kept as themselves: the ports and the nodes of every other device
    set kept [lmap port $ports {
        if {$port in $heads} continue
        set port
    }]
    set index -1
    set own [lmap finger $fingers {lindex $finger 0}]
    foreach device [dict get $network devices] {
        incr index
        if {$index in $own} continue
        foreach node [lindex $device 1] {
            if {$node ni $kept && ![dict exists $rename $node] && [dict exists $net $node]} {
                lappend kept $node
            }
        }
    }
    lassign [reduce [dict get $network resistors] $joined $kept [file join $work reduce]] conductances follows
    set capacitors [write $network $fingers $groups $rename $conductances $follows $out \
        "[dict get $network cell], coarse network of [file tail $full] in $passing groups of the pass device and [expr {[llength $groups] - $passing}] sets of parallel devices, by layout/coarse.tcl"]
    list [expr {[llength $groups] + [llength [dict get $network devices]] - [llength $fingers]}] \
        [llength $conductances] $capacitors
}


# COMPARISON
# What the wiring of the pass cell acts on, for the whole network and the coarse
# one: the drops of the vin and vout spines at the heavy load, and the loop around
# MP at tt, the heavy load and the least output capacitance, where the pole of the
# gate bus sits. The lesser margin near 1 MHz is set by stage 1 and Cc, which the
# wiring can't move, so it is not compared.

# The whole network takes ngspice's KLU solver: with the default
# one an operating point of it took over ten minutes.

# The drops at tt from the vin port to the mean source of the fingers and from
# their mean drain to the vout port, each finger weighted by its count, with the
# gate driven so that the port carries the heavy load at the kit's output voltage.
# pbias sits on vin, which holds the helper beside M14 off.
# That leaves the nodes inside the helper's stacks floating, and with KLU the
# whole network then settled on a false operating point (the gate at -945 V), so
# every node gets a shunt of 1 Tohm to ground, under 0.1 uA in all.
proc sizer::pex::drops_deck {kit netlist} {
    set corner [sizer::limits::kit_corner $kit tt]
    set load [lindex [sizer::limits::kit_loads $kit] end]
    sizer::spice::deck "spine drops of the pass cell at tt" $kit $corner 0 \
        [list ".include $netlist" "xpass vin gate vout vin ldo_pass_$kit" "vvin vin 0 [dict get $corner vdd]" \
            "vref ref 0 [sizer::kit::get $kit vout]" "iload vout 0 $load" "egate gate 0 vout ref 1000"] \
        [list "set numdgt=10" "option klu" "option rshunt=1e12" op "print all"]
}

proc sizer::pex::drops {kit netlist output} {
    set network [read $netlist]
    set fingers [fingers $network [nets [dict get $network resistors]] vin gate vout]
    set values [dict create]
    sizer::spice::errors $output "spine drops of $netlist"
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    set sums {0 0}
    set count 0
    foreach finger $fingers {
        lassign $finger index source gate drain
        set parameters [lindex [dict get $network devices] $index 3]
        set m 1
        foreach parameter $parameters {
            regexp {^m=(\d+)$} $parameter -> m
        }
        set voltages {}
        foreach node [list $source $drain] {
            if {![dict exists $values xpass.$node]} {
                error "the spine-drop run of $netlist gives no voltage at $node"
            }
            lappend voltages [dict get $values xpass.$node]
        }
        set sums [lmap sum $sums voltage $voltages {expr {$sum + $m * $voltage}}]
        incr count $m
    }
    foreach port {vin vout gate} {
        if {![dict exists $values $port]} {
            error "the spine-drop run of $netlist gives no voltage at $port"
        }
    }
    # an operating point off the rails (KLU once settled the gate at -945 V with
    # the helper's inner nodes floating) is no figure
    if {[dict get $values gate] < 0 || [dict get $values gate] > [dict get $values vin]} {
        error [format "the spine-drop run of %s holds the gate at %.3g V, outside 0 V to vin" $netlist [dict get $values gate]]
    }
    lassign $sums source drain
    dict create fingers $count source [expr {[dict get $values vin] - $source / $count}] \
        drain [expr {$drain / $count - [dict get $values vout]}]
}

# The regulator's netlist with the pass cell taken from $netlist.
proc sizer::pex::regulator {regulator netlist path} {
    set text [text_of $regulator netlist]
    set start [string first ".subckt ldo_pass_" $text]
    set end [string first ".ends" $text $start]
    if {$start < 0 || $end < 0} { error "$regulator holds no pass cell" }
    set cell [text_of $netlist netlist]
    set from [string first ".subckt" $cell]
    set to [string first ".ends" $cell $from]
    if {$from < 0 || $to < 0} { error "$netlist holds no subcircuit" }
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh "[string range $text 0 $start-1][string range $cell $from $to+4][string range $text $end+5 end]"
    close $fh
    return $path
}

# Both comparisons of each network, as runs of one batch. Networks is a dict of a
# name to a netlist; returns a dict of each name to its drops and its loop around
# MP (pm_mp_deg, crossover_mp_hz).
proc sizer::pex::measure {kit regulator networks work jobs} {
    set bench [sizer::stability::bench $kit loopgain [file join $work bench]]
    set corner [sizer::limits::kit_corner $kit tt]
    set values [dict create iload [lindex [sizer::limits::kit_loads $kit] end] \
        cload [lindex [lsort -real [sizer::limits::spec_at [sizer::limits::path $kit] phase_margin_10pf cload]] 0] record 0 vfb 0]
    set dirs {}
    dict for {name netlist} $networks {
        set dir [file join $work $name]
        file delete -force $dir
        set whole [regulator $regulator $netlist [file join $dir ldo_$kit.spice]]
        sizer::spice::prepare [file join $dir drops] $kit [drops_deck $kit [file normalize $netlist]]
        sizer::spice::prepare [file join $dir loop] $kit [sizer::stability::deck $kit $corner $bench [file normalize $whole] $values klu]
        lappend dirs [file join $dir drops] [file join $dir loop]
    }
    set outputs [sizer::spice::run $dirs $jobs]
    set found [dict create]
    dict for {name netlist} $networks {
        set dir [file join $work $name]
        set entry [drops $kit $netlist [dict get $outputs [file join $dir drops]]]
        sizer::spice::errors [dict get $outputs [file join $dir loop]] "loop gain of $netlist"
        lassign [sizer::loop::figures [file join $dir loop] 0 0] figures
        foreach key {pm_mp_deg crossover_mp_hz} {
            if {![dict exists $figures $key]} { error "the loop gain of $netlist gives no $key" }
            dict set entry $key [dict get $figures $key]
        }
        dict set found $name $entry
    }
    return $found
}

# The coarse network's figures against the whole one's. Returns the verdicts,
# each {name met text}.
proc sizer::pex::judge {whole coarse} {
    variable drop_share
    variable margin_deg
    variable crossover_share
    set verdicts {}
    foreach key {source drain} {
        set a [dict get $whole $key]
        set b [dict get $coarse $key]
        lappend verdicts "${key}_drop" [expr {$a > 0 && abs($b - $a) <= $drop_share * $a}] \
            [format "%s spine drop %.4g mV against %.4g mV of the whole network (within %g %%)" \
                $key [expr {$b * 1e3}] [expr {$a * 1e3}] [expr {100 * $drop_share}]]
    }
    set a [dict get $whole pm_mp_deg]
    set b [dict get $coarse pm_mp_deg]
    lappend verdicts margin_mp [expr {abs($b - $a) <= $margin_deg}] \
        [format "margin around MP %.3f deg against %.3f deg (within %g deg)" $b $a $margin_deg]
    set a [dict get $whole crossover_mp_hz]
    set b [dict get $coarse crossover_mp_hz]
    lappend verdicts crossover_mp [expr {$a > 0 && abs($b - $a) <= $crossover_share * $a}] \
        [format "its crossover %.4g Hz against %.4g Hz (within %g %%)" $b $a [expr {100 * $crossover_share}]]
    return $verdicts
}
