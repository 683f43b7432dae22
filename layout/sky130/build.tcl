# Run from the project root: CELL=name GDS_OUT=path magic -dnull -noconsole -rcfile sky130A.magicrc build.tcl
set cell   $env(CELL)
set gdsout $env(GDS_OUT)
set here   [file dirname [file normalize [info script]]]

if {[catch {
    # a study or a test may name another parameter file
    if {[info exists env(LDO_PARAMS)]} {
        source $env(LDO_PARAMS)
    } else {
        source [file join $here .. .. design sky130.params.tcl]
    }
    source [file join $here paint.tcl]
    source [file join $here $cell.tcl]

    drc off
    snap internal
    load $cell -force
    select top cell
    erase *
    draw_$cell

    file mkdir [file dirname $gdsout]
    gds write $gdsout
} message]} {
    puts stderr "layout of $cell failed: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
