package require Tcl 8.6
package provide sizer 0.1

namespace eval sizer {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname $home]
}

foreach part {limits kit spice decks pass tables mismatch equations size stages bias params op ring loop stability results pex flow noise step} {
    source [file join $sizer::home $part.tcl]
}
