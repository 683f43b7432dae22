namespace eval sizer::kit {
    variable facts [dict create]

    # SKY130
    dict set facts sky130 limits   ldo_sky130
    dict set facts sky130 nfet     sky130_fd_pr__nfet_01v8
    dict set facts sky130 pfet     sky130_fd_pr__pfet_01v8
    dict set facts sky130 lmin     0.15
    dict set facts sky130 lengths  {0.15 0.25 0.5 1 2 4}
    dict set facts sky130 width    5
    dict set facts sky130 probe    {m {id gm gds vdsat cgg}}
    dict set facts sky130 gate_caps {cgg cgso cgdo}        ;# summed, cgg has no overlap
    dict set facts sky130 unit     ""
    dict set facts sky130 mim      {2.0e-15 0.19e-15}      ;# F/um2 and F/um, cap_mim_m3_1 typical
    dict set facts sky130 vout     1.5
    dict set facts sky130 vin      {1.7 1.98}
    dict set facts sky130 passives {low nom high}        ;# lowest first
    dict set facts sky130 behavior hsa                   ;# as the kit's spinit sets it

    # SG13G2
    dict set facts ihp limits      ldo_ihp
    dict set facts ihp nfet        sg13_lv_nmos
    dict set facts ihp pfet        sg13_lv_pmos
    dict set facts ihp lmin        0.13
    dict set facts ihp lengths     {0.13 0.25 0.5 1 2 4 6 8}
    dict set facts ihp width       5
    dict set facts ihp probe       {n {ids gm gds vdss cgg}}
    dict set facts ihp gate_caps   {cgg cgsol cgdol}
    dict set facts ihp unit        u
    dict set facts ihp mim         {1.5e-15 0.04e-15}      ;# cap_cmim typical
    dict set facts ihp vout        1.0
    dict set facts ihp vin         {1.2 1.32}
    dict set facts ihp passives    {bcs typ wcs}        ;# lowest first
    dict set facts ihp behavior    ""                   ;# the kit's .spiceinit leaves it unset
}

proc sizer::kit::get {kit args} {
    variable facts
    if {![dict exists $facts $kit]} {
        error "unknown kit: $kit (known: [join [dict keys $facts] {, }])"
    }
    return [dict get $facts $kit {*}$args]
}

# MODELS
# The section of the MOS models at a process, with or without mismatch.
proc sizer::kit::section {kit process {mismatch 0}} {
    switch -- [get $kit limits] {
        ldo_sky130 { expr {$mismatch ? "${process}_mm" : $process} }
        ldo_ihp    { expr {$mismatch ? "mos_${process}_mismatch" : "mos_$process"} }
    }
}

# The res or cap corner that a corner of the limits file names, or "" without one.
proc sizer::kit::passive {kit corner kind} {
    if {![dict exists $corner $kind]} { return "" }
    set name [dict get $corner $kind]
    if {$name ni [get $kit passives]} {
        error "kit $kit has no $kind corner $name (known: [join [get $kit passives] {, }])"
    }
    return $name
}

# Lines that load the models of a corner of the limits file, with its passive corner.
proc sizer::kit::models {kit corner {mismatch 0}} {
    global env
    set root $env(PDK_ROOT)
    set section [section $kit [dict get $corner process] $mismatch]
    switch -- [get $kit limits] {
        ldo_sky130 {
            # The combined library pairs ss and ff with nominal passives only, so the
            # passive corner's parameter files are read after the section: ngspice
            # keeps the last .param of a name.
            set library $root/sky130A/libs.tech/combined
            set lines [list ".include [section_file $kit $section]"]
            foreach kind {res cap} {
                set name [passive $kit $corner $kind]
                if {$name ne ""} {
                    lappend lines ".include $library/continuous/parameters_${kind}_$name.spice"
                }
            }
        }
        ldo_ihp {
            set library $root/ihp-sg13g2/libs.tech/ngspice/models
            set lines [list ".lib $library/cornerMOSlv.lib $section"]
            foreach kind {res cap} file {cornerRES.lib cornerCAP.lib} {
                set name [passive $kit $corner $kind]
                if {$name eq ""} { set name typ }
                lappend lines ".lib $library/$file ${kind}_$name[expr {$mismatch ? "_mismatch" : ""}]"
            }
        }
    }
    join $lines \n
}

# SKY130 SECTIONS
# A section of the kit's combined library with only the models that the decks use:
# its parameters, the global models, the capacitors, and of the 2 MB of FET models
# the two kinds of the kit table. The kit's files are read where they lie and the
# copy is written under build/models. Loading a deck took about 4.2 s with the
# whole section and 1.6 s with this one, with the same loop-gain file to the last
# digit (SKY130 at ff_cold, 0.5 mA).
proc sizer::kit::section_file {kit section} {
    global env
    set library $env(PDK_ROOT)/sky130A/libs.tech/combined
    set folder [file join $sizer::root build models]
    set path [file join $folder ${kit}_$section.spice]
    if {[file exists $path]} { return $path }
    file mkdir $folder
    set devices [list [get $kit nfet] [get $kit pfet]]
    set fets [file join $folder ${kit}_fets.spice]
    if {![file exists $fets]} {
        set fh [open $library/continuous/models_fet.spice]
        set kept {}
        set keep 1
        foreach line [split [read $fh] \n] {
            if {[regexp {^\.subckt\s+(\S+)} $line -> name]} {
                set keep [expr {$name in $devices}]
            }
            if {$keep} { lappend kept $line }
            if {[string match .ends* $line]} { set keep 1 }
        }
        close $fh
        write_once $fets [join $kept \n]\n
    }
    set fh [open $library/sky130.lib.spice]
    set text [read $fh]
    close $fh
    if {![regexp "\n\\.lib $section\n(.*?)\n\\.endl $section" $text -> body]} {
        error "no section $section in $library/sky130.lib.spice"
    }
    set lines {}
    foreach line [split $body \n] {
        if {[regexp {^\.include\s+(\S+)} $line -> file]} {
            switch -glob -- $file {
                continuous/parameters_* - continuous/models_global.spice - continuous/models_capacitors.spice {
                    lappend lines ".include $library/$file"
                }
                continuous/models_fet.spice { lappend lines ".include $fets" }
            }
        } elseif {[string match .param* $line]} {
            lappend lines $line
        }
    }
    write_once $path [join $lines \n]\n
    return $path
}

# A file written whole under a name of its own and then moved into place, so that
# runs started together never read half of it.
proc sizer::kit::write_once {path text} {
    set temporary $path.[pid]
    set fh [open $temporary w]
    puts -nonewline $fh $text
    close $fh
    file rename -force $temporary $path
}

# ngspice start-up lines that a kit needs in every deck's folder (.spiceinit).
# The compatibility mode is the kit's own, as sign-off runs it: in SG13G2 decks
# without one, some points find no operating point that the hsa mode finds. No
# operating point is taken from a transient, whose last state ngspice would keep
# as the point: in an oscillating loop that is a snapshot, not a DC solution (the
# same line stands in signoff/benches.toml).
proc sizer::kit::spiceinit {kit} {
    global env
    set lines [list "set num_threads=1" "optran 1 1 1 0 0 0"]
    if {[get $kit behavior] ne ""} {
        lappend lines "set ngbehavior=[get $kit behavior]"
    }
    if {[get $kit limits] eq "ldo_ihp"} {
        set osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
        lappend lines "osdi '$osdi/psp103.osdi'"
    }
    return [join $lines \n]\n
}

# Instance text of one device of the kit, sizes in um.
proc sizer::kit::instance {kit kind width length} {
    set device [get $kit $kind]
    set unit [get $kit unit]
    format "%s W=%.4g%s L=%.4g%s" $device $width $unit $length $unit
}
