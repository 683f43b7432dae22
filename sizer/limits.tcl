namespace eval sizer::limits {
    variable cache [dict create]
}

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

# VALUES
# Strings, numbers, arrays of them and inline tables, which may hold arrays.
proc sizer::limits::value {path number text} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text -> inner]} {
        return $inner
    }
    if {[string is double -strict $text]} {
        return $text
    }
    if {[string match {\[*} $text]} {
        if {![regexp {^\[(.*)\]$} $text -> inner]} {
            error "$path:$number: garbled array: $text"
        }
        set items {}
        if {[string trim $inner] eq ""} { return $items }
        foreach item [parts $inner] {
            set item [string trim $item]
            if {[regexp {^"([^"]*)"$} $item -> word]} {
                lappend items $word
            } elseif {[string is double -strict $item]} {
                lappend items $item
            } else {
                error "$path:$number: garbled array: $text"
            }
        }
        return $items
    }
    if {[regexp {^\{(.*)\}$} $text -> inner]} {
        set table [dict create]
        foreach item [parts $inner] {
            if {![regexp {^\s*([a-z_]+)\s*=\s*(.+?)\s*$} $item -> key value]} {
                error "$path:$number: garbled inline table: $text"
            }
            dict set table $key [value $path $number $value]
        }
        return $table
    }
    error "$path:$number: unreadable value: $text"
}

# The parts of a comma-separated text, split only outside brackets, braces and quotes.
proc sizer::limits::parts {text} {
    set items {}
    set current ""
    set depth 0
    set quoted 0
    foreach char [split $text ""] {
        if {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted && $char in {\[ \{}} {
            incr depth
        } elseif {!$quoted && $char in {\] \}}} {
            incr depth -1
        } elseif {!$quoted && $depth == 0 && $char eq ","} {
            lappend items $current
            set current ""
            continue
        }
        append current $char
    }
    lappend items $current
    return $items
}

proc sizer::limits::corner {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} { return $corner }
    }
    error "no corner named $name"
}

# SPEC ROWS
# The keys of a row may come in any order, so each table is read whole before its
# name is known. Returns a dict of key to raw text and line number.
proc sizer::limits::spec_row {path row} {
    if {![file readable $path]} {
        error "limits file not found: $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh

    set tables {}
    set current {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {[string match {\[*} $line]} {
            lappend tables $current
            set current {}
            continue
        }
        if {[regexp {^([a-z_0-9]+)\s*=\s*(.*)$} $line -> name value]} {
            dict set current $name [list $value $number]
        }
    }
    lappend tables $current

    foreach table $tables {
        if {[dict exists $table name] && [lindex [dict get $table name] 0] eq "\"$row\""} {
            return $table
        }
    }
    return ""
}

# One number of a [[spec]] row, such as the max of quiescent_current.
proc sizer::limits::spec_value {path row key} {
    set table [spec_row $path $row]
    if {![dict exists $table $key]} {
        error "$path: no $key for the row $row"
    }
    set value [lindex [dict get $table $key] 0]
    if {![string is double -strict $value]} {
        error "$path: $row $key is not a number: $value"
    }
    return $value
}

# One entry of the inline table "at" of a [[spec]] row.
proc sizer::limits::spec_at {path row key} {
    set table [spec_row $path $row]
    if {$table eq ""} {
        error "$path: no $row row"
    }
    if {![dict exists $table at]} {
        error "$path: the $row row has no at"
    }
    lassign [dict get $table at] text number
    if {![string match "\{*" [string trim $text]]} {
        error "$path:$number: the at of $row is not an inline table: $text"
    }
    set at [value $path $number $text]
    if {![dict exists $at $key]} {
        error "$path:$number: the at of $row has no $key"
    }
    return [dict get $at $key]
}

# The light and the heavy load of the quiescent_current row, in A.
proc sizer::limits::loads {path} {
    set loads [spec_at $path quiescent_current iload]
    set valid [expr {[llength $loads] == 2}]
    foreach load $loads {
        if {![string is double -strict $load] || !($load > 0)} { set valid 0 }
    }
    if {!$valid || !([lindex $loads 0] < [lindex $loads 1])} {
        error "$path: the iload of quiescent_current must be a light and a heavy load in A: $loads"
    }
    return $loads
}

# PER KIT
# Each kit's limits file is read once a run.
proc sizer::limits::path {kit} {
    file join $sizer::root signoff [sizer::kit::get $kit limits].limits.toml
}

proc sizer::limits::cached {kit part} {
    variable cache
    if {![dict exists $cache $kit $part]} {
        dict set cache $kit $part [$part [path $kit]]
    }
    dict get $cache $kit $part
}

proc sizer::limits::kit_corners {kit} {
    cached $kit corners
}

proc sizer::limits::corner_names {kit} {
    lmap corner [kit_corners $kit] { dict get $corner name }
}

proc sizer::limits::kit_corner {kit name} {
    foreach corner [kit_corners $kit] {
        if {[dict get $corner name] eq $name} { return $corner }
    }
    error "kit $kit has no corner $name"
}

proc sizer::limits::kit_loads {kit} {
    cached $kit loads
}
