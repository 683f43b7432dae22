namespace eval sizer::results {}

# VALUES FILE
# Fields of one line of a comma-separated file, with double-quoted fields.
proc sizer::results::fields {line} {
    set fields {}
    set rest $line
    while 1 {
        if {[regexp {^"([^"]*)"(,|$)(.*)$} $rest -> field comma tail]} {
        } elseif {[regexp {^([^",]*)(,|$)(.*)$} $rest -> field comma tail]} {
        } else {
            error "garbled line: $line"
        }
        lappend fields $field
        if {$comma eq ""} {
            if {$tail ne ""} { error "garbled line: $line" }
            return $fields
        }
        set rest $tail
    }
}

# The values of a sign-off run's spec/values.csv as records: row, corner, the
# conditions after the corner, value and unit.
proc sizer::results::values {path} {
    if {![file readable $path]} {
        error "no values of a sign-off run: $path"
    }
    set fh [open $path]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unknown header: [lindex $lines 0]"
    }
    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {fields $line} fields] || [llength $fields] != 5} {
            error "$path:$number: garbled line: $line"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value] || ![regexp {^(\S+)(?:\s+(.*))?$} $where -> corner conditions]} {
            error "$path:$number: garbled line: $line"
        }
        lappend records [dict create row $row corner $corner conditions $conditions value $value unit $unit netlist $netlist]
    }
    if {![llength $records]} {
        error "$path: no values"
    }
    return $records
}

# TABLE
# One table row for each spec row and condition, one column a corner. A point with
# two values (the mean less and plus 3 sigma) shows both.
proc sizer::results::table {records corners} {
    set keys {}
    set cells [dict create]
    foreach record $records {
        set key [list [dict get $record row] [dict get $record conditions] [dict get $record unit]]
        if {$key ni $keys} { lappend keys $key }
        dict lappend cells [list $key [dict get $record corner]] [format %.4g [dict get $record value]]
    }
    set lines [list "| Row | Condition | Unit | [join $corners { | }] |" \
        "|---|---|---|[string repeat ---| [llength $corners]]"]
    foreach key $keys {
        lassign $key row conditions unit
        set line "| $row | $conditions | $unit |"
        foreach corner $corners {
            set cell [list $key $corner]
            append line " [expr {[dict exists $cells $cell] ? [join [dict get $cells $cell] { to }] : {}}] |"
        }
        lappend lines $line
    }
    join $lines \n
}
