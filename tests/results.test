source [file join [file dirname [info script]] common.tcl]

set cases [file join $root tests cases results]

test results-fields {quoted fields keep their commas} -body {
    sizer::results::fields {offset,"tt iload=0.0005, 3sigma of 40 samples",-4.5,mV,schematic}
} -result {offset {tt iload=0.0005, 3sigma of 40 samples} -4.5 mV schematic}

test results-fields-open-quote {an unclosed quote is garbled} -body {
    sizer::results::fields {offset,"tt iload=0.0005,-4.5}
} -returnCodes error -match glob -result {garbled line:*}

test results-values {records with corner and conditions apart} -body {
    set records [sizer::results::values [file join $cases values.csv]]
    list [llength $records] [dict get [lindex $records 2] corner] [dict get [lindex $records 2] conditions] \
        [dict get [lindex $records 4] conditions]
} -result {5 tt {iload=0.0005, 3sigma of 40 samples} {}}

test results-values-garbled {a value that is no number fails} -body {
    sizer::results::values [file join $cases garbled.csv]
} -returnCodes error -match glob -result {*garbled.csv:2: garbled line:*}

test results-values-header {an unknown header fails} -body {
    sizer::results::values [file join $cases header.csv]
} -returnCodes error -match glob -result {*unknown header*}

test results-values-missing {a missing file fails} -body {
    sizer::results::values [file join $cases none.csv]
} -returnCodes error -match glob -result {no values of a sign-off run:*}

test results-table {one line a row and condition, one column a corner, both ends of the offset} -body {
    lrange [split [sizer::results::table [sizer::results::values [file join $cases values.csv]] {tt ss_cold ff_hot}] \n] 2 end
} -result {{| quiescent_current | iload=0.0005 | uA | 12.63 | 9.731 |  |} {| offset | iload=0.0005, 3sigma of 40 samples | mV | -4.495 to 4.652 |  |  |} {| load_regulation |  | mV/mA |  |  | 0.05096 |}}

cleanupTests
