# Magic DRC of one cell in its own Magic process (dovetail.flow.drc drives it).
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/magic_drc.tcl
#
# Environment: FLOW_CELL (top cell), FLOW_GDS (the block's GDS: the file that is handed over is the one
# checked; Magic reads it in a fresh process, in the working folder FLOW_RUN_DIR, so no .mag is read),
# FLOW_REPORT (file for the full `drc listall why` listing).  Writes nothing but FLOW_REPORT.
#
# Printed for the driver (one line each, prefix "FLOW:"):
#   FLOW: drc_total N              `drc list count total` of the top cell
#   FLOW: drc_cell CELL N          `drc listall count` (every cell of the hierarchy)
#   FLOW: drc_rule N WHY           error boxes per rule text, from `drc listall why`
#   FLOW: done                     the script ran to its end (anything else is a failure)
# `drc listall why` only sees error tiles under the box; tiles may lie on or just past the cell's
# bounding box edge, so the box is the bounding box grown by 10 um on every side.
# The check runs on a flattened copy of the cell (FLOW_CELL_flat, in memory, never saved): every rule is
# then checked on the whole geometry, as the KLayout deck checks the GDS.  A hierarchical check would also
# count, inside a device cell drawn without its own taps, the latch-up and well-tap rules (LU.2, LU.3,
# nwell.4) that only the cell's surroundings can satisfy.
proc flow_main {} {
    global env
    set cell $env(FLOW_CELL)
    cd $env(FLOW_RUN_DIR)
    if {![file exists $env(FLOW_GDS)]} { error "no GDS $env(FLOW_GDS)" }
    gds read $env(FLOW_GDS)
    if {[cellname list exists $cell] == 0} { error "the GDS holds no cell $cell" }
    load $cell -silent
    select top cell
    expand
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    drc euclidean on
    drc style drc(full)
    drc check
    drc catchup
    puts "FLOW: drc_total [drc list count total]"
    foreach pair [drc listall count] { puts "FLOW: drc_cell [lindex $pair 0] [lindex $pair 1]" }
    select top cell
    box grow c 10um
    set why [drc listall why]
    set f [open $env(FLOW_REPORT) w]
    foreach {text boxes} $why {
        puts "FLOW: drc_rule [llength $boxes] $text"
        puts $f "$text"
        foreach b $boxes { puts $f "    $b" }
    }
    close $f
}
if {[catch flow_main err]} {
    puts "FLOW: error [string map {"\n" " "} $err]"
} else {
    puts "FLOW: done"
}
quit -noprompt
