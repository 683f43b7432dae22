source [file join [file dirname [info script]] common.tcl]

# CORNERS FROM THE LIMITS FILES
foreach kit {sky130 ihp} {
    test kit-corners-$kit "the $kit corners are the limits file's, in its order" -body {
        set file [sizer::limits::corners [sizer::limits::path $kit]]
        list [sizer::limits::corner_names $kit] [expr {[sizer::limits::kit_corners $kit] eq $file}] \
            [dict exists $sizer::kit::facts $kit corners]
    } -result {{tt ss_cold ss_hot ff_hot ff_cold} 1 0}
}

test kit-corner-values {a corner carries the supply, temperature and passive corner of the file} -body {
    set corner [sizer::limits::kit_corner ihp ff_cold]
    list [dict get $corner process] [dict get $corner vdd] [dict get $corner temp] [dict get $corner cap]
} -result {ff 1.32 -40 wcs}

test kit-corners-cached {the limits file of a kit is read once} -body {
    sizer::limits::kit_corners sky130
    dict set sizer::limits::cache sky130 corners {{name cached process tt vdd 1 temp 0}}
    set names [sizer::limits::corner_names sky130]
    dict unset sizer::limits::cache sky130
    list $names [sizer::limits::corner_names sky130]
} -result {cached {tt ss_cold ss_hot ff_hot ff_cold}}

test kit-unknown {an unknown kit is refused} -body {
    sizer::kit::get nokit nfet
} -returnCodes error -match glob -result {unknown kit: nokit*}

test kit-unknown-corner {an unknown corner is refused} -body {
    sizer::limits::kit_corner sky130 sf_hot
} -returnCodes error -match glob -result {kit sky130 has no corner sf_hot}

test kit-unknown-corner-path {a table path at an unknown corner is refused} -body {
    sizer::table::path ihp ss nfet 0.13
} -returnCodes error -match glob -result {kit ihp has no corner ss}

# PASSIVE CORNERS IN THE MODEL LINES
proc model_lines {deck} {
    lsearch -all -inline -regexp [split $deck \n] {^\.(lib|include) }
}

test kit-passives-sky130 {a SKY130 deck holds the low MIM corner at ss_cold and the high one at ff_hot} -body {
    set lib $::env(PDK_ROOT)/sky130A/libs.tech/combined
    set models [file join $::root build models]
    set cold [model_lines [sizer::table::deck sky130 ss_cold nfet 0.15]]
    set hot [model_lines [sizer::table::deck sky130 ff_hot pfet 0.15]]
    list [expr {$cold eq [list ".include $models/sky130_ss.spice" \
            ".include $lib/continuous/parameters_res_low.spice" ".include $lib/continuous/parameters_cap_low.spice"]}] \
        [expr {$hot eq [list ".include $models/sky130_ff.spice" \
            ".include $lib/continuous/parameters_res_high.spice" ".include $lib/continuous/parameters_cap_high.spice"]}] \
        [expr {[model_lines [sizer::table::deck sky130 tt nfet 0.15]] eq [list ".include $models/sky130_tt.spice"]}]
} -result {1 1 1}

# SKY130 SECTIONS
test kit-section-content {the section keeps its parameters and the two FETs of the kit table alone} -body {
    set path [sizer::kit::section_file sky130 ss_mm]
    set fh [open $path]
    set text [read $fh]
    close $fh
    set fets [lindex [regexp -inline {\.include (\S+_fets\.spice)} $text] 1]
    set fh [open $fets]
    set subckts [regexp -all -inline -line {^\.subckt\s+\S+} [read $fh]]
    close $fh
    list [regexp -line {^\.param MC_MM_SWITCH=1$} $text] [regexp {parameters_fet_ss\.spice} $text] \
        [regexp {models_bjt|corners/} $text] [lmap line $subckts {lindex $line 1}]
} -result {1 1 0 {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}}

test kit-section-unknown {a section that the library lacks fails} -body {
    sizer::kit::section_file sky130 nokit
} -returnCodes error -match glob -result "no section nokit in *"

# The same device with the whole section of the library and with the kept one: a
# MIM unit in series with each FET, at ss_cold with mismatch off.
test kit-section-same {an nfet, a pfet and a MIM read the same with the whole library section} -body {
    set lib $::env(PDK_ROOT)/sky130A/libs.tech/combined
    set runs {}
    foreach form {kept whole} {
        set dir [scratch section_$form]
        set models [expr {$form eq "kept" ? ".include [sizer::kit::section_file sky130 ss]" : ".lib $lib/sky130.lib.spice ss"}]
        sizer::spice::prepare $dir sky130 [join [list "* one of each device" $models ".temp -40" \
            "vd d 0 0.9" "vg g 0 0.7" "xn d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15" \
            "vp p 0 -0.9" "xp p g2 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.15" "vg2 g2 0 -0.7" \
            "va a 0 dc 0 ac 1" "xc a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10" "rb b 0 1k" \
            ".control" "set numdgt=12" "op" "print i(vd) i(vp)" "ac lin 1 1meg 1meg" "print mag(i(va))" ".endc" ".end"] \n]\n
        lappend runs $dir
    }
    set outputs [sizer::spice::run $runs 2]
    set values [lmap dir $runs {regexp -all -inline -line {^\S+ = \S+$} [dict get $outputs $dir]}]
    list [llength [lindex $values 0]] [expr {[lindex $values 0] eq [lindex $values 1]}]
} -result {3 1}

test kit-passives-ihp {an SG13G2 deck holds cap_bcs at ss_cold, cap_wcs at ff_hot and cap_typ at tt} -body {
    set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set cold [model_lines [sizer::table::deck ihp ss_cold nfet 0.13]]
    set hot [model_lines [sizer::table::deck ihp ff_hot pfet 0.13]]
    list [expr {$cold eq [list ".lib $models/cornerMOSlv.lib mos_ss" ".lib $models/cornerRES.lib res_bcs" \
            ".lib $models/cornerCAP.lib cap_bcs"]}] \
        [expr {$hot eq [list ".lib $models/cornerMOSlv.lib mos_ff" ".lib $models/cornerRES.lib res_wcs" \
            ".lib $models/cornerCAP.lib cap_wcs"]}] \
        [lrange [lindex [model_lines [sizer::mismatch::deck ihp {} 1 1]] end] end end]
} -result {1 1 cap_typ_mismatch}

test kit-passive-unknown {a passive corner the kit does not have is refused} -body {
    sizer::kit::models sky130 [dict replace [sizer::limits::kit_corner sky130 ss_cold] cap bcs]
} -returnCodes error -match glob -result {kit sky130 has no cap corner bcs*}

test kit-passive-unknown-ihp {a SKY130 passive corner on SG13G2 is refused} -body {
    sizer::kit::models ihp [dict replace [sizer::limits::kit_corner ihp ff_hot] res high]
} -returnCodes error -match glob -result {kit ihp has no res corner high*}

test kit-section {the MOS section with and without mismatch} -body {
    list [sizer::kit::section sky130 ss 1] [sizer::kit::section ihp ff 0] [sizer::kit::section ihp tt 1]
} -result {ss_mm mos_ff mos_tt_mismatch}

# SECOND SIMULATION
# One MIM capacitor of 10 um by 10 um on each kit at ss_cold and ff_hot, from an .ac
# run at 1 MHz as -imag(i) / (2 pi f). SKY130 takes 1.78 fF/um2 over a side grown by
# 0.055 um at low and 2.23 fF/um2 over 0.245 um at high, so 179.96 fF and 234.06 fF
# (206.0 fF nominal). SG13G2 scales its 1.5 fF/um2 and the fringe by 0.9 at bcs and
# 1.1 at wcs, so about 135 fF at bcs and a ratio of 11/9.
test kit-mim-corners {a MIM capacitor of fixed size is smaller at the low corner than at the high one} -body {
    set dirs {}
    foreach {kit instance} {sky130 "sky130_fd_pr__cap_mim_m3_1 w=10 l=10" ihp "cap_cmim w=10e-6 l=10e-6"} {
        foreach corner {ss_cold ff_hot} {
            set dir [scratch mim_${kit}_$corner]
            sizer::spice::prepare $dir $kit [sizer::spice::deck "mim capacitor, $corner" $kit \
                [sizer::limits::kit_corner $kit $corner] 0 [list "vs top 0 dc 0 ac 1" "xc top 0 $instance"] \
                [list "ac lin 1 1e6 1e6" "let cap = -imag(i(vs)) / (2 * pi * 1e6)" "echo \"fig: cap = \$&cap\""]]
            lappend dirs $dir
        }
    }
    set outputs [sizer::spice::run $dirs 2]
    set caps {}
    foreach dir $dirs {
        lappend caps [dict get [sizer::spice::figures [dict get $outputs $dir] cap [file tail $dir]] cap]
    }
    lassign $caps sky_low sky_high ihp_low ihp_high
    list [expr {$sky_low < $sky_high}] [expr {$ihp_low < $ihp_high}] \
        [near $sky_low 179.96e-15 0.002] [near $sky_high 234.06e-15 0.002] \
        [near $ihp_low 135e-15 0.02] [near [expr {$ihp_high / $ihp_low}] [expr {11.0 / 9}] 0.01]
} -result {1 1 1 1 1 1}

test kit-spiceinit-behavior {each kit's decks run in the compatibility mode that its own start-up file sets, as sign-off runs them} -body {
    set sky [split [sizer::kit::spiceinit sky130] \n]
    set ihp [split [sizer::kit::spiceinit ihp] \n]
    list [expr {"set ngbehavior=hsa" in $sky}] [llength [lsearch -all $ihp "*ngbehavior*"]] \
        [expr {"set num_threads=1" in $ihp}] [llength [lsearch -all $ihp "osdi *psp103.osdi*"]] \
        [expr {"optran 1 1 1 0 0 0" in $sky && "optran 1 1 1 0 0 0" in $ihp}]
} -result {1 0 1 1 1}

test kit-spiceinit-unknown {the start-up lines of an unknown kit are refused} -body {
    sizer::kit::spiceinit nokit
} -returnCodes error -match glob -result {unknown kit: nokit*}

cleanupTests
