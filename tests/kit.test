source [file join [file dirname [info script]] common.tcl]

# The kit facts against the corners of each locked limits file.
foreach kit {sky130 ihp} {
    test kit-corners-$kit "the $kit kit facts hold the limits file's corners" -body {
        set limits [file join $root signoff [sizer::kit::get $kit limits].limits.toml]
        set differ {}
        set names {}
        foreach corner [sizer::limits::corners $limits] {
            set name [dict get $corner name]
            lappend names $name
            set facts [sizer::kit::corner $kit $name]
            foreach key {process temp vdd} {
                if {[dict get $facts $key] != [dict get $corner $key]} {
                    lappend differ "$name $key"
                }
            }
        }
        if {$names ne [dict keys [sizer::kit::get $kit corners]]} {
            lappend differ "corner names $names"
        }
        set differ
    } -result {}
}

test kit-unknown {an unknown kit is refused} -body {
    sizer::kit::get nokit nfet
} -returnCodes error -match glob -result {unknown kit: nokit*}

test kit-unknown-corner {an unknown corner is refused} -body {
    sizer::kit::corner sky130 sf_hot
} -returnCodes error -match glob -result {kit sky130 has no corner sf_hot}

cleanupTests
