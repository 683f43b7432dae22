namespace eval sizer::limits {}

# CORNERS OF A LIMITS FILE
# Reads only the [[corner]] tables; every line inside one must parse.
proc sizer::limits::corners {path} {
    if {![file readable $path]} {
        error "limits file not found: $path"
    }
    set fh [open $path]
    set lines [split [read $fh] \n]
    close $fh

    set corners {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set text [string trim [regsub {#.*$} $line {}]]
        if {$text eq ""} continue
        if {[string match {\[*} $text]} {
            if {$inside} { lappend corners $current }
            set inside [expr {$text eq {[[corner]]}}]
            set current [dict create]
            continue
        }
        if {!$inside} continue
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $text -> key value]} {
            error "$path:$number: garbled corner line: $line"
        }
        dict set current $key [value $path $number $value]
    }
    if {$inside} { lappend corners $current }
    if {![llength $corners]} {
        error "$path: no corner found"
    }
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path: a corner has no $key"
            }
        }
    }
    return $corners
}

proc sizer::limits::value {path number text} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text -> inner]} {
        return $inner
    }
    if {[string is double -strict $text]} {
        return $text
    }
    if {[regexp {^\{(.*)\}$} $text -> inner]} {
        set table [dict create]
        foreach item [split $inner ,] {
            if {![regexp {^\s*([a-z_]+)\s*=\s*(.+?)\s*$} $item -> key value]} {
                error "$path:$number: garbled inline table: $text"
            }
            dict set table $key [value $path $number $value]
        }
        return $table
    }
    error "$path:$number: unreadable value: $text"
}

proc sizer::limits::corner {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} { return $corner }
    }
    error "no corner named $name"
}

# One value of a [[spec]] row, such as the max of quiescent_current. The keys of a
# row may come in any order, so each table is read whole before its name is known.
proc sizer::limits::spec_value {path row key} {
    if {![file readable $path]} {
        error "limits file not found: $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh

    set tables {}
    set current {}
    foreach line [split $text \n] {
        set line [string trim [regsub {#.*$} $line {}]]
        if {[string match {\[*} $line]} {
            lappend tables $current
            set current {}
            continue
        }
        if {[regexp {^([a-z_0-9]+)\s*=\s*(.*)$} $line -> name value]} {
            lappend current $name $value
        }
    }
    lappend tables $current

    foreach table $tables {
        if {![dict exists $table name] || [dict get $table name] ne "\"$row\""} continue
        if {![dict exists $table $key]} break
        set value [dict get $table $key]
        if {![string is double -strict $value]} {
            error "$path: $row $key is not a number: $value"
        }
        return $value
    }
    error "$path: no $key for the row $row"
}
