#!/usr/bin/env tclsh
# Coarse network of an extracted pass cell: the fingers of each group of alike
# fingers joined into one device, and the wiring reduced exactly onto the joined
# terminals (sizer/pex.tcl).
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require sizer

array set option {--full "" --out "" --groups "" --work "" --ground "" --lumped "" --whole ""}
foreach {key value} $argv {
    if {![info exists option($key)]} {
        puts stderr "usage: coarse.tcl --full NETLIST --out NETLIST --groups N --work DIR ?--ground NODES? ?--lumped NETLIST --whole NETLIST?"
        exit 2
    }
    set option($key) $value
}
foreach key {--full --out --groups --work} {
    if {$option($key) eq ""} {
        puts stderr "coarse.tcl: $key is missing"
        exit 2
    }
}
if {[catch {sizer::pex::build $option(--full) $option(--out) $option(--groups) $option(--work) \
        vin gate vout [string tolower $option(--ground)] $option(--lumped) $option(--whole)} counts]} {
    puts stderr "coarse.tcl: $counts"
    exit 1
}
lassign $counts devices resistors capacitors
puts "coarse network $option(--out): $devices devices, $resistors resistors, $capacitors capacitors"
