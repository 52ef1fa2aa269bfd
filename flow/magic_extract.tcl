# Magic extraction of one cell in its own Magic process (dovetail.flow drives it).
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/magic_extract.tcl
#
# The layout is read from the block's GDS (FLOW_GDS), the file that is handed over, in a fresh Magic whose
# working folder is FLOW_EXT_DIR: no .mag of the layout folder is read, so LVS and the extracted view judge the
# GDS itself (a .mag that differs from it is caught by the DRC step's view check, flow/magic_views.tcl).
#
# Environment: FLOW_CELL, FLOW_GDS (the block's GDS), FLOW_EXT_DIR (where every .ext goes, and the working
# folder; `extract path` is set before `extract all`, so kit cells' .ext never land beside the kit's .mag),
# FLOW_OUT (the SPICE file to write), FLOW_MODE:
#   lvs   hierarchical netlist for netgen: extract all; ext2spice lvs
#   c     parasitic capacitances only: ext2spice cthresh 0; subcircuit top on
#   rc    R and C on a flattened copy (FLOW_CELL_flat, never saved): extract do resistance;
#         extract all; extresist all; ext2spice extresist on; cthresh 0; subcircuit top on
# Nothing is saved: only .ext/.res.ext/.sim/.nodes files in FLOW_EXT_DIR and FLOW_OUT are written.
# Prints "FLOW: done" at the end, "FLOW: error ..." on a Tcl error.
proc flow_main {} {
    global env
    set cell $env(FLOW_CELL)
    set ext $env(FLOW_EXT_DIR)
    set mode $env(FLOW_MODE)
    file mkdir $ext
    cd $ext
    if {![file exists $env(FLOW_GDS)]} { error "no GDS $env(FLOW_GDS)" }
    gds read $env(FLOW_GDS)
    if {[cellname list exists $cell] == 0} { error "the GDS holds no cell $cell" }
    load $cell -silent
    select top cell
    expand
    if {$mode eq "rc"} {
        flatten ${cell}_flat
        load ${cell}_flat
        select top cell
        extract path $ext
        extract do resistance
        extract all
        extresist all
        ext2spice extresist on
        ext2spice cthresh 0
        ext2spice subcircuit top on
    } elseif {$mode eq "c"} {
        extract path $ext
        extract all
        ext2spice cthresh 0
        ext2spice subcircuit top on
    } elseif {$mode eq "lvs"} {
        extract path $ext
        extract all
        ext2spice lvs
    } else {
        error "unknown FLOW_MODE $mode"
    }
    ext2spice -p $ext -o $env(FLOW_OUT)
}
if {[catch flow_main err]} {
    puts "FLOW: error [string map {"\n" " "} $err]"
} else {
    puts "FLOW: done"
}
quit -noprompt
