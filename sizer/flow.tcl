namespace eval sizer::flow {}

# STAGES
# Lines "NAME SECONDS STATUS" of bin/stage. The last entry of each stage counts, in
# the order the stages first ran.
proc sizer::flow::stages {path} {
    if {![file readable $path]} {
        error "no stage times in $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set stages [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {![regexp {^(\S+) ([0-9]+\.[0-9]+) ([0-9]+)$} $line -> name seconds status]} {
            error "$path:$number: garbled line: $line"
        }
        dict set stages $name [list $seconds $status]
    }
    if {![dict size $stages]} {
        error "no stage times in $path"
    }
    return $stages
}

# RUNS
# CPU seconds of one run of the project's runner, from the two lines of the
# shell's times builtin: the shell's own, then those of its children.
proc sizer::flow::cpu_seconds {path} {
    set fh [open $path]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    if {[llength $lines] != 2 || ![regexp {^(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s$} [lindex $lines 1] -> um us sm ss]} {
        error "garbled CPU times in $path"
    }
    expr {60 * $um + $us + 60 * $sm + $ss}
}

# The phase, kit and bench or step of a run, from its folder under build/.
proc sizer::flow::classify {relative} {
    set parts [file split $relative]
    lassign $parts top second third fourth
    switch -- $top {
        sweeps { return [list tables $second sweeps] }
        op { return [list op $second "closed-loop operating point"] }
        tests { return [list "unit tests" - "every case"] }
        pex { return [list layout sky130 "coarse network"] }
        size {
            if {$third eq "stability"} {
                switch -glob -- [lindex $parts end] {
                    ac_* { return [list sizing $second "search, loop gain"] }
                    tran_* { return [list sizing $second "search, loop gain with load steps"] }
                    psr_* { return [list sizing $second "search, PSR"] }
                }
            }
            return [list sizing $second "the other steps"]
        }
        signoff {
            if {[regexp {^ldo_([a-z0-9]+)$} $second -> kit] && $third eq "spec"} {
                return [list sign-off $kit $fourth]
            }
        }
    }
    list other - $top
}

# Every run under a build folder: a folder with a cpu.txt is a run of the
# project's runner. Sign-off's runs have no such file; each is one thread, so its
# seconds are taken from its deck to the last line of its log. Returns a dict of
# phase, kit and bench to the count, the sum and the largest.
proc sizer::flow::runs {build} {
    set totals [dict create]
    foreach dir [folders $build] {
        set relative [string range $dir [string length $build]+1 end]
        if {[file exists [file join $dir cpu.txt]]} {
            set seconds [cpu_seconds [file join $dir cpu.txt]]
        } elseif {[string match signoff/ldo_*/spec/* $relative] && [file exists [file join $dir run.sp]]} {
            if {![file exists [file join $dir run.log]]} {
                error "sign-off run without a log: $dir"
            }
            set seconds [expr {double([file mtime [file join $dir run.log]] - [file mtime [file join $dir run.sp]])}]
        } else {
            continue
        }
        set key [classify $relative]
        if {![dict exists $totals $key]} {
            dict set totals $key [list 0 0.0 0.0]
        }
        lassign [dict get $totals $key] count sum largest
        dict set totals $key [list [incr count] [expr {$sum + $seconds}] [expr {max($largest, $seconds)}]]
    }
    return $totals
}

proc sizer::flow::folders {dir} {
    set found {}
    foreach child [lsort [glob -nocomplain -types d -directory $dir *]] {
        lappend found $child {*}[folders $child]
    }
    return $found
}

# REPORT
# Tables of the stages and the runs, and the projection to 2 cores: the whole
# wall time (or the stages' sum) plus the ngspice seconds over 2.
proc sizer::flow::report {stages totals whole cores} {
    set wall 0.0
    set lines [list "| Stage | Wall time (s) | Exit status |" "|---|---|---|"]
    dict for {name entry} $stages {
        lassign $entry seconds status
        lappend lines [format "| %s | %.0f | %d |" $name $seconds $status]
        set wall [expr {$wall + $seconds}]
    }
    lappend lines [format "| all stages | %.0f | |" $wall] ""
    lappend lines "| Phase | Kit | Bench or step | Runs | ngspice seconds | Largest run (s) |" "|---|---|---|---|---|---|"
    set ngspice 0.0
    foreach key [lsort [dict keys $totals]] {
        lassign [dict get $totals $key] count sum largest
        lappend lines [format "| %s | %s | %s | %d | %.0f | %.1f |" {*}$key $count $sum $largest]
        set ngspice [expr {$ngspice + $sum}]
    }
    lappend lines [format "| all | | | | %.0f | |" $ngspice] ""
    if {$whole eq ""} { set whole $wall }
    set projected [expr {($whole + $ngspice / 2) / 60}]
    lappend lines [format "Projected time on 2 cores: %.0f s of wall time on %s cores plus %.0f s of ngspice over 2, %.1f minutes. This is an upper bound, since the wall time already holds the ngspice runs once, spread over the cores." \
        $whole $cores $ngspice $projected]
    list [join $lines \n] $projected
}
