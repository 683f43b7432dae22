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

cleanupTests
