namespace eval sizer::spice {
    variable pending {}
    variable running 0
    variable results {}
    variable errors {}
    variable done 0
}

# Processors of this machine, for the runs of a test.
proc sizer::spice::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# Writes one deck into its own folder.
proc sizer::spice::prepare {dir kit deck} {
    file mkdir $dir
    set fh [open [file join $dir deck.sp] w]
    puts -nonewline $fh $deck
    close $fh
    set fh [open [file join $dir .spiceinit] w]
    puts -nonewline $fh [sizer::kit::spiceinit $kit]
    close $fh
}

# DECKS
# Every generated deck: title, the models of the corner (a dict of the limits file)
# with its passive corner, its temperature, then the circuit and the control block.
proc sizer::spice::deck {title kit corner mismatch circuit control} {
    set lines [list "* $title" {*}[split [sizer::kit::models $kit $corner $mismatch] \n] \
        ".temp [dict get $corner temp]" {*}$circuit ".control" {*}$control ".endc" ".end"]
    return [join $lines \n]\n
}

# RUNS
# Runs each folder's deck.sp in batch mode, at most $jobs at once, one thread each,
# and leaves the CPU time of each run in its folder's cpu.txt.
# Returns a dict of folder to output; a run that fails raises an error naming it,
# unless $tolerant is set, when every run goes on and failed ones keep their output.
proc sizer::spice::run {dirs {jobs 1} {tolerant 0}} {
    variable pending $dirs
    variable running 0
    variable results [dict create]
    variable errors {}
    variable done 0
    variable keep_going $tolerant
    if {![llength $dirs]} { return {} }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice not found on PATH"
    }
    set ::env(OMP_NUM_THREADS) 1
    while {$running < $jobs && [llength $pending]} { start_next }
    vwait sizer::spice::done
    if {[llength $errors] && !$tolerant} {
        error [join $errors \n]
    }
    return $results
}

proc sizer::spice::start_next {} {
    variable pending
    variable running
    set dir [lindex $pending 0]
    set pending [lrange $pending 1 end]
    # the shell's times builtin gives the run's CPU seconds, kept beside its log
    set cmd [list | sh -c {cd "$1" || exit 1; ngspice -b deck.sp 2>&1; status=$?; times > cpu.txt; exit $status} sh $dir]
    set fh [open $cmd r]
    fconfigure $fh -blocking 0
    fileevent $fh readable [list sizer::spice::collect $fh $dir]
    incr running
}

proc sizer::spice::collect {fh dir} {
    variable results
    variable errors
    variable running
    variable pending
    variable done
    variable keep_going
    dict append results $dir [read $fh]
    if {![eof $fh]} return

    fconfigure $fh -blocking 1
    if {[catch {close $fh} message]} {
        lappend errors "ngspice failed in $dir: [lindex [split $message \n] end]"
    }
    set fh [open [file join $dir run.log] w]
    puts -nonewline $fh [dict get $results $dir]
    close $fh
    incr running -1
    if {[llength $pending] && ($keep_going || ![llength $errors])} {
        start_next
    } elseif {$running == 0} {
        set done 1
    }
}

# FIGURES
# Decks print each figure as "fig: name = value ...". Any other line that starts
# with "fig:" is garbled, and so is a line without exactly $count numbers. A
# simulator error line fails the whole output. Returns name, values and line of
# every figure line, in order.
proc sizer::spice::parse {text where {count 1}} {
    errors $text $where
    set found {}
    foreach line [split $text \n] {
        if {![string match "fig:*" $line]} continue
        set values {}
        if {[regexp {^fig: ([a-z0-9_]+) = (.*)$} $line -> name tail]} {
            set values [regexp -all -inline {\S+} $tail]
        }
        if {[llength $values] != $count} {
            error "$where: garbled figure line: $line"
        }
        foreach value $values {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "$where: garbled figure line: $line"
            }
        }
        lappend found [list $name $values $line]
    }
    return $found
}

# Fails on the first simulator error line of an output.
proc sizer::spice::errors {text where} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\y} $line] || [string match -nocase "*simulation(s) aborted*" $line]} {
            error "$where: ngspice error: $line"
        }
    }
}

# One value a figure, as a dict; every name of $names must be there.
proc sizer::spice::figures {text names {where "ngspice output"}} {
    set found [dict create]
    foreach record [parse $text $where] {
        lassign $record name values
        dict set found $name [lindex $values 0]
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$where: figure $name missing"
        }
    }
    return $found
}

# Lines "fig: name = v1 v2 ..." that repeat, each with $count numbers, as a list.
# A figure line of another name is garbled.
proc sizer::spice::records {text name count where} {
    set records {}
    foreach record [parse $text $where $count] {
        lassign $record figure values line
        if {$figure ne $name} {
            error "$where: garbled figure line: $line"
        }
        lappend records $values
    }
    return $records
}

# POST SCRIPTS
# The run folder that a post script of a sign-off bench reads: the one argument, or
# else $SIGNOFF_DIR. A second argument, or neither, fails with the usage line.
proc sizer::spice::post_folder {name arguments} {
    if {[llength $arguments] > 1} {
        error "usage: $name \[FOLDER\], by default \$SIGNOFF_DIR"
    }
    if {[llength $arguments]} {
        return [lindex $arguments 0]
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return $::env(SIGNOFF_DIR)
    }
    error "$name: no folder given and SIGNOFF_DIR is not set"
}
