source [file join [file dirname [info script]] common.tcl]

test limits-corners {the locked SKY130 limits give five corners} -body {
    set corners [sizer::limits::corners [file join $root signoff ldo_sky130.limits.toml]]
    lmap corner $corners { dict get $corner name }
} -result {tt ss_cold ss_hot ff_hot ff_cold}

test limits-params {a corner's inline table is read} -body {
    set corners [sizer::limits::corners [file join $root signoff ldo_sky130.limits.toml]]
    dict get [sizer::limits::corner $corners ff_cold] params vref
} -result 1.5

test limits-missing {a missing limits file fails} -body {
    sizer::limits::corners [file join $root signoff no_such.limits.toml]
} -returnCodes error -match glob -result {limits file not found*}

test limits-garbled {a garbled corner line fails} -body {
    set file [file join [scratch limits] garbled.toml]
    set fh [open $file w]
    puts $fh "\[\[corner\]\]\nname = \"tt\"\nprocess = tt\nvdd = 1.8\ntemp = 27"
    close $fh
    sizer::limits::corners $file
} -returnCodes error -match glob -result {*unreadable value*}

test limits-incomplete {a corner without a supply fails} -body {
    set file [file join [scratch limits] incomplete.toml]
    set fh [open $file w]
    puts $fh "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 27"
    close $fh
    sizer::limits::corners $file
} -returnCodes error -match glob -result {*has no vdd*}

test limits-garbled-key {a corner line without an equals sign fails with its line} -body {
    set file [file join [scratch limits] no_equals.toml]
    set fh [open $file w]
    puts $fh "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd 1.8\ntemp = 27"
    close $fh
    sizer::limits::corners $file
} -returnCodes error -match glob -result {*no_equals.toml:4: garbled corner line: vdd 1.8}

test limits-garbled-inline {a corner's inline table without a key fails} -body {
    set file [file join [scratch limits] inline.toml]
    set fh [open $file w]
    puts $fh "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27\nparams = {vref = 1.5, 2}"
    close $fh
    sizer::limits::corners $file
} -returnCodes error -match glob -result {*inline.toml:6: garbled inline table*}

# SPEC VALUES
# Two rows with the same key and unequal values, in both orders, and a row whose
# name comes after its values.
proc spec_file {name text} {
    set file [file join [scratch limits_$name] limits.toml]
    set fh [open $file w]
    puts -nonewline $fh $text
    close $fh
    return $file
}

set rows_ab "\[\[spec\]\]\nname = \"alpha\"\nmax = 30\n\n\[\[spec\]\]\nname = \"beta\"\nmax = 12.5  # uA\n"
set rows_ba "\[\[spec\]\]\nname = \"beta\"\nmax = 12.5\n\n\[\[spec\]\]\nname = \"alpha\"\nmax = 30\n"

test spec-value-orders {each row gives its own value, in both orders} -body {
    set ab [spec_file ab $rows_ab]
    set ba [spec_file ba $rows_ba]
    list [sizer::limits::spec_value $ab alpha max] [sizer::limits::spec_value $ab beta max] \
        [sizer::limits::spec_value $ba alpha max] [sizer::limits::spec_value $ba beta max]
} -result {30 12.5 30 12.5}

test spec-value-name-last {a row whose name follows its values is read} -body {
    sizer::limits::spec_value [spec_file last "\[\[spec\]\]\nmax = 7\nname = \"gamma\"\n"] gamma max
} -result 7

test spec-value-no-file {a missing limits file fails and names it} -body {
    sizer::limits::spec_value [file join $root signoff no_such.limits.toml] quiescent_current max
} -returnCodes error -match glob -result {limits file not found: *no_such.limits.toml}

test spec-value-bad-number {a value that is not a number fails} -body {
    sizer::limits::spec_value [spec_file bad "\[\[spec\]\]\nname = \"alpha\"\nmax = 3O\n"] alpha max
} -returnCodes error -match glob -result {*alpha max is not a number: 3O}

test spec-value-quoted {a quoted number is not a number} -body {
    sizer::limits::spec_value [spec_file quoted "\[\[spec\]\]\nname = \"alpha\"\nmax = \"30\"\n"] alpha max
} -returnCodes error -match glob -result {*alpha max is not a number: "30"}

test spec-value-other-row {a key of another row is not taken} -body {
    sizer::limits::spec_value [spec_file other "\[\[spec\]\]\nname = \"alpha\"\nmin = 1\n\n\[\[spec\]\]\nname = \"beta\"\nmax = 2\n"] alpha max
} -returnCodes error -match glob -result {*no max for the row alpha}

cleanupTests
