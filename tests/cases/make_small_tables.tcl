# Writes the small tables of tests/cases from a fresh sweep: tt, the minimum-L nfet,
# every tenth point from VGS = 0.4 V to 1.0 V. Run from the project root:
#   tclsh tests/cases/make_small_tables.tcl
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path $root
package require sizer

foreach kit {sky130 ihp} {
    set l [sizer::kit::get $kit lmin]
    set dir [file join $root build sweeps small_$kit]
    file delete -force $dir
    sizer::spice::prepare $dir $kit [sizer::table::deck $kit tt nfet $l]
    sizer::spice::run [list $dir]
    set rows {}
    foreach row [sizer::table::convert [file join $dir sweep.txt] $kit tt nfet $l vgs] {
        set vgs [lindex $row 0]
        if {$vgs >= 0.4 && $vgs <= 1.0 && abs($vgs * 10 - round($vgs * 10)) < 1e-6} {
            lappend rows $row
        }
    }
    set header [list generated "by tclsh tests/cases/make_small_tables.tcl, not edited" \
        kit $kit corner tt process tt temp 27 device [sizer::kit::get $kit nfet] l $l \
        width [sizer::kit::get $kit width] vds [expr {[lindex [sizer::kit::get $kit vin] 0] / 2.0}] \
        columns $sizer::table::columns]
    sizer::table::write [file join $root tests cases small_$kit.tbl] $header $rows
}
