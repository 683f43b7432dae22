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

# ARRAYS AND LOADS
test limits-array-inline {an inline table with arrays splits only between its keys} -body {
    sizer::limits::value test 1 {{iload = [0.5e-3, 1e-3, 3e-3, 10e-3], cload = 100e-12, names = ["a, b", "c"]}}
} -result {iload {0.5e-3 1e-3 3e-3 10e-3} cload 100e-12 names {{a, b} c}}

test limits-array-empty {an empty array is an empty list} -body {
    sizer::limits::value test 1 {[ ]}
} -result {}

test limits-array-no-comma {an array without commas fails with its line} -body {
    sizer::limits::value test 7 {{iload = [0.5e-3 10e-3]}}
} -returnCodes error -result {test:7: garbled array: [0.5e-3 10e-3]}

test limits-array-open {an array that is not closed fails} -body {
    sizer::limits::value test 7 {{iload = [0.5e-3, 10e-3}}
} -returnCodes error -result {test:7: garbled array: [0.5e-3, 10e-3}

foreach kit {sky130 ihp} {
    test limits-loads-$kit "the $kit load points come from the quiescent_current row" -body {
        sizer::limits::kit_loads $kit
    } -result {0.5e-3 10e-3}
}

# A limits file with the quiescent_current row's at replaced.
proc loads_file {name at} {
    spec_file $name "\[\[spec\]\]\nname = \"quiescent_current\"\nmax = 30\nat = $at\n"
}

test loads-row-missing {a limits file without the quiescent_current row fails and names both} -body {
    sizer::limits::loads [spec_file loads_none "\[\[spec\]\]\nname = \"offset\"\nat = {iload = 0.5e-3}\n"]
} -returnCodes error -match glob -result {*limits_loads_none/limits.toml: no quiescent_current row}

test loads-at-missing {a quiescent_current row without at fails} -body {
    sizer::limits::loads [spec_file loads_no_at "\[\[spec\]\]\nname = \"quiescent_current\"\nmax = 30\n"]
} -returnCodes error -match glob -result {*limits.toml: the quiescent_current row has no at}

test loads-iload-missing {an at without iload fails} -body {
    sizer::limits::loads [loads_file loads_no_iload {{cload = 100e-12}}]
} -returnCodes error -match glob -result {*limits.toml:4: the at of quiescent_current has no iload}

test loads-garbled-array {a garbled load array fails and names the file and line} -body {
    sizer::limits::loads [loads_file loads_garbled {{iload = [0.5e-3; 10e-3]}}]
} -returnCodes error -match glob -result {*limits_loads_garbled/limits.toml:4: garbled array: \[0.5e-3; 10e-3\]}

test loads-garbled-number {a load that is not a number fails} -body {
    sizer::limits::loads [loads_file loads_word {{iload = [0.5e-3, 10m]}}]
} -returnCodes error -match glob -result {*limits.toml:4: garbled array: \[0.5e-3, 10m\]}

test loads-one {a single load fails} -body {
    sizer::limits::loads [loads_file loads_one {{iload = 10e-3}}]
} -returnCodes error -match glob -result {*limits.toml: the iload of quiescent_current must be a light and a heavy load in A: 10e-3}

test loads-three {three loads fail} -body {
    sizer::limits::loads [loads_file loads_three {{iload = [0.5e-3, 1e-3, 10e-3]}}]
} -returnCodes error -match glob -result {*must be a light and a heavy load in A: 0.5e-3 1e-3 10e-3}

test loads-order {a heavy load first fails} -body {
    sizer::limits::loads [loads_file loads_order {{iload = [10e-3, 0.5e-3]}}]
} -returnCodes error -match glob -result {*must be a light and a heavy load in A: 10e-3 0.5e-3}

test loads-equal {two equal loads fail} -body {
    sizer::limits::loads [loads_file loads_equal {{iload = [10e-3, 10e-3]}}]
} -returnCodes error -match glob -result {*must be a light and a heavy load in A: 10e-3 10e-3}

test loads-zero {a light load of zero fails, one just above passes} -body {
    list [catch {sizer::limits::loads [loads_file loads_zero {{iload = [0, 10e-3]}}]}] \
        [sizer::limits::loads [loads_file loads_small {{iload = [1e-9, 10e-3]}}]]
} -result {1 {1e-9 10e-3}}

test loads-not-table {an at that is not an inline table fails} -body {
    sizer::limits::loads [loads_file loads_scalar {"10e-3"}]
} -returnCodes error -match glob -result {*limits.toml:4: the at of quiescent_current is not an inline table: "10e-3"}

cleanupTests
