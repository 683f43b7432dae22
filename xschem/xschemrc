# The folder of the schematic being netlisted comes first, so that a sizing run's
# candidate cells are taken before the committed ones.
set XSCHEM_LIBRARY_PATH {}
if {[info exists env(LDO_CELLS)]} {
    append XSCHEM_LIBRARY_PATH :$env(LDO_CELLS)
}
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :$env(PDK_ROOT)/sky130A/libs.tech/xschem
append XSCHEM_LIBRARY_PATH :$env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/bench
set netlist_type spice
set lvs_netlist 1
set top_is_subckt 1
set spiceprefix 1
# the parameter file of the kit being netlisted, named by bin/netlist
source $env(LDO_PARAMS)
