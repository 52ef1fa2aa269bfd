# A block's layout script run under a guard (dovetail.flow.layout drives it): Magic exits 0 after an uncaught
# Tcl error in a script it was given, so the block's script is sourced inside `catch` and the step passes
# only when this prints "FLOW: done".
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/magic_layout.tcl
#
# Environment: FLOW_SCRIPT (blocks/<b>/<b>.tcl), DOVETAIL_LAYOUT_OUT (its output folder).  The block's script
# draws and saves; it neither catches its own errors nor quits.
if {[catch {source $env(FLOW_SCRIPT)} err]} {
    puts "FLOW: error [string map {"\n" " "} $err]"
    puts "FLOW: trace [string map {"\n" " | "} $::errorInfo]"
} else {
    puts "FLOW: done"
}
quit -noprompt
