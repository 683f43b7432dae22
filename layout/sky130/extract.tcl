# Run from the project root: CELL=name GDS_IN=path PEX_DIR=folder magic -dnull -noconsole -rcfile sky130A.magicrc extract.tcl
# Writes PEX_DIR/CELL.lumped.spice (devices and capacitances, no wire resistance)
# and PEX_DIR/CELL.res.spice (the resistance network of every net).
set cell $env(CELL)
set gds  [file normalize $env(GDS_IN)]
set dir  [file normalize $env(PEX_DIR)]

if {[catch {
    file mkdir $dir
    cd $dir
    drc off
    gds readonly true
    gds read $gds
    load $cell
    select top cell

    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o $cell.lumped.spice

    # RESISTANCE NETWORK
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice extresist on
    ext2spice -o $cell.res.spice
} message]} {
    puts stderr "extraction of $cell failed: $message"
    exit 1
}
quit -noprompt
