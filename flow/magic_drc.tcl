# Magic DRC of one cell in its own Magic process (dovetail.flow.drc drives it).
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/magic_drc.tcl
#
# Environment: FLOW_CELL (top cell), FLOW_LAYOUT_DIR (folder holding FLOW_CELL.mag), FLOW_REPORT (file
# for the full `drc listall why` listing).  Reads only; writes nothing but FLOW_REPORT.
#
# Printed for the driver (one line each, prefix "FLOW:"):
#   FLOW: drc_total N              `drc list count total` of the top cell
#   FLOW: drc_cell CELL N          `drc listall count` (every cell of the hierarchy)
#   FLOW: drc_rule N WHY           error boxes per rule text, from `drc listall why`
#   FLOW: done                     the script ran to its end (anything else is a failure)
# `drc listall why` only sees error tiles under the box; tiles may lie on or just past the cell's
# bounding box edge, so the box is the bounding box grown by 10 um on every side.
proc flow_main {} {
    global env
    set cell $env(FLOW_CELL)
    cd $env(FLOW_LAYOUT_DIR)
    if {![file exists $cell.mag]} { error "no $cell.mag in $env(FLOW_LAYOUT_DIR)" }
    load $cell -silent
    if {[cellname list exists $cell] == 0} { error "cell $cell not loaded" }
    select top cell
    expand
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
