source [file join [file dirname [info script]] common.tcl]

set cases [file join $root tests cases]
set small [sizer::table::load [file join $cases small_sky130.tbl]]

# READER
test table-round-trip {a table written back reads the same} -body {
    set copy [file join [scratch tables] copy.tbl]
    sizer::table::write $copy [dict get $small header] [dict get $small rows]
    set again [sizer::table::load $copy]
    list [expr {[dict get $again header] eq [dict get $small header]}] \
         [expr {[dict get $again rows] eq [dict get $small rows]}]
} -result {1 1}

test table-interpolate-vgs {halfway between 0.7 V and 0.8 V, by hand} -body {
    # id_w (4.11227e-06 + 1.74434e-05) / 2, gm_id (17.0566 + 12.0922) / 2
    set point [sizer::table::lookup $small vgs 0.75]
    list [format %.6g [dict get $point id_w]] [format %.4f [dict get $point gm_id]]
} -result {1.07778e-05 14.5744}

test table-interpolate-gmid {by gm/ID the same point comes back} -body {
    format %.4f [dict get [sizer::table::lookup $small gm_id 14.5744] vgs]
} -result 0.7500

test table-outside-high {a point just above the table fails} -body {
    sizer::table::lookup $small vgs 1.001
} -returnCodes error -match glob -result {point outside the table: vgs = 1.001*}

test table-outside-gmid {a gm/ID above the peak fails} -body {
    sizer::table::lookup $small gm_id 24.06
} -returnCodes error -match glob -result {point outside the table: gm_id*}

test table-missing {a missing table fails and names it} -body {
    sizer::table::load [file join $cases no_such.tbl]
} -returnCodes error -match glob -result {table not found: *no_such.tbl}

test table-garbled {a garbled line fails with its line number} -body {
    set file [file join [scratch tables] garbled.tbl]
    set fh [open [file join $cases small_sky130.tbl]]
    set text [read $fh]
    close $fh
    set fh [open $file w]
    puts -nonewline $fh [string map {"0.6000 6.07908e-07" "0.6000 6.07908e-0x7"} $text]
    close $fh
    sizer::table::load $file
} -returnCodes error -match glob -result {*garbled.tbl:13: garbled line*}

test table-short-line {a line with a value missing fails} -body {
    set file [file join [scratch tables] short.tbl]
    set fh [open [file join $cases small_sky130.tbl]]
    set text [read $fh]
    close $fh
    set fh [open $file w]
    puts -nonewline $fh [string map {" 5.88758e-16" ""} $text]
    close $fh
    sizer::table::load $file
} -returnCodes error -match glob -result {*garbled line, 5 values for 6 columns*}

test table-nokit {an unknown kit is refused} -body {
    sizer::table::get nokit tt nfet 0.15
} -returnCodes error -match glob -result {unknown kit: nokit*}

# SECOND SIMULATION
# One built point per kit against an operating point of the same device.
foreach {kit vgs} {sky130 0.8 ihp 0.6} {
    test table-direct-$kit "a $kit table point against a direct operating point" -body {
        set l [sizer::kit::get $kit lmin]
        set point [sizer::table::lookup [sizer::table::get $kit tt nfet $l] vgs $vgs]
        set device [sizer::kit::get $kit nfet]
        set unit [sizer::kit::get $kit unit]
        set width [sizer::kit::get $kit width]
        set vds [expr {[lindex [sizer::kit::get $kit vin] 0] / 2.0}]
        lassign [sizer::kit::get $kit probe] letter
        set dir [scratch direct_$kit]
        sizer::spice::prepare $dir $kit [join [list "* direct point" [sizer::kit::models $kit tt] \
            ".temp 27" "vd d 0 $vds" "vg g 0 $vgs" "xm d g 0 0 $device W=$width$unit L=$l$unit" \
            ".control" "op" "echo \"fig: id = \$&i(vd)\"" \
            "echo \"fig: gm = \$&@$letter.xm.$letter$device\[gm\]\"" ".endc" ".end"] \n]\n
        set figures [sizer::spice::figures [dict get [sizer::spice::run [list $dir]] $dir] {id gm}]
        set id [expr {abs([dict get $figures id])}]
        set gm [dict get $figures gm]
        list [near [dict get $point id_w] [expr {$id / $width}] 0.02] \
             [near [dict get $point gm_id] [expr {$gm / $id}] 0.02]
    } -result {1 1}
}

# MP SWEEP AGAINST HALF THE INPUT
# At ss_cold, the gate voltage that gives 10 mA over the drawn MP width at VSD = 0.2 V
# gives far more current at half the input, so a half-input table can't size MP.
set mp_width [dict create sky130 2205.0 ihp 1500.0]
foreach kit {sky130 ihp} {
    test table-vds-mp-$kit "the $kit pfet at VSD = 0.2 V differs from half the input" -body {
        set l [sizer::kit::get $kit lmin]
        set table [sizer::table::get $kit ss_cold pfet $l vds]
        set density [expr {10e-3 / [dict get $mp_width $kit]}]
        set vgs [dict get [sizer::table::lookup [sizer::table::at_vds $table 0.2] id_w $density] vgs]
        set half [expr {[lindex [sizer::kit::get $kit vin] 0] / 2.0}]
        set wide [dict get [sizer::table::lookup [sizer::table::at_vds $table $half] vgs $vgs] id_w]
        expr {$wide / $density > 1.25}
    } -result 1
}

test table-vds-off-step {a drain voltage off the sweep's steps fails} -body {
    sizer::table::at_vds [sizer::table::get sky130 ss_cold pfet 0.15 vds] 0.205
} -returnCodes error -match glob -result {point outside the table: vds = 0.205*}

# SENSE AND BOUNDS
test table-sign-sense {every table rises in ID/W with VGS and has positive gm/ID} -body {
    set wrong {}
    foreach kit {sky130 ihp} {
        foreach kind {nfet pfet} {
            foreach l [sizer::kit::get $kit lengths] {
                set table [sizer::table::get $kit tt $kind $l]
                set previous -1
                foreach row [dict get $table rows] {
                    lassign $row vgs id_w gm_id
                    if {$vgs >= 0.2 && ($id_w <= $previous || $gm_id <= 0)} {
                        lappend wrong "$kit $kind L=$l at $vgs"
                        break
                    }
                    set previous $id_w
                }
            }
        }
    }
    set wrong
} -result {}

test table-gmid-bound {gm/ID never exceeds q/kT at any corner's temperature} -body {
    set over {}
    foreach kit {sky130 ihp} {
        dict for {corner facts} [sizer::kit::get $kit corners] {
            set bound [expr {11604.5 / ([dict get $facts temp] + 273.15)}]
            foreach kind {nfet pfet} {
                foreach l [sizer::kit::get $kit lengths] {
                    foreach row [dict get [sizer::table::get $kit $corner $kind $l] rows] {
                        if {[lindex $row 2] > $bound} {
                            lappend over "$kit $corner $kind L=$l at VGS [lindex $row 0]: [lindex $row 2] > [format %.2f $bound]"
                            break
                        }
                    }
                }
            }
        }
    }
    set over
} -result {}

cleanupTests
