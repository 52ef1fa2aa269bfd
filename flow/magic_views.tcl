# The layout's two views held to each other (dovetail.flow.drc drives it): Magic loads the block's .mag and
# the cells it uses from the layout folder, as the layout script saved them, and writes them as GDS into
# FLOW_OUT; the driver then compares that GDS with the block's own GDS shape by shape (flow/gds_compare.py).
# A .mag that cannot be read (a cell missing, a file cut short) shows in Magic's messages, which the driver
# reads: any read error or warning fails the step.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/magic_views.tcl
#
# Environment: FLOW_CELL, FLOW_LAYOUT_DIR (folder of FLOW_CELL.mag), FLOW_OUT (the GDS to write).
# Prints "FLOW: done" at the end, "FLOW: error ..." on a Tcl error.  Saves no cell.
proc flow_main {} {
    global env
    set cell $env(FLOW_CELL)
    cd $env(FLOW_LAYOUT_DIR)
    if {![file exists $cell.mag]} { error "no $cell.mag in $env(FLOW_LAYOUT_DIR)" }
    load $cell -silent
    if {[cellname list exists $cell] == 0} { error "cell $cell not loaded" }
    select top cell
    expand
    gds write $env(FLOW_OUT)
}
if {[catch flow_main err]} {
    puts "FLOW: error [string map {"\n" " "} $err]"
} else {
    puts "FLOW: done"
}
quit -noprompt
