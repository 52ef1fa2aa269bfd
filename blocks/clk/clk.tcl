# clk.tcl -- layout of the clock cell (blocks/clk/clk.sch) for the sky130A kit.
#
#   make layout BLOCK=clk        (Magic runs flow/magic_layout.tcl, which sources this script in a guard)
#
# The shapes come from blocks/clk/clk_layout.py (placement on a 0.46 um grid and a maze router, devices drawn
# from the kit's layers: its docstring gives the scheme), which this script runs with python3 and whose paint
# commands it sources.  Output folder: $DOVETAIL_LAYOUT_OUT, default build/layout/clk under the repository root.
# Written there: clk_paint.tcl (the generated commands), clk.mag, clk.gds and clk.marks (the pins; an RT1N met2
# segment whose removal opens that phase line, the gap between the CH1N and CH2N port pads, a box on the RT1N port
# pad: the sites of the planted faults).
#
# Where the phase lines run: the five lines leave the cell on met2 pads along its top edge, between the NB and HOLD
# inputs; inside the cell they run on met1/met2 from the line drivers (the right-hand end of the top pair of rows) to
# the top edge.  The core's floorplan places the cell with that edge towards its switch arrays, so the lines enter
# the core beside its mirror and chopper switches and away from VREF, PG and the amplifier's inputs.

set script_dir [file dirname [file normalize [info script]]]
set repo [file dirname [file dirname $script_dir]]
source [file join $repo flow layout_lib.tcl]

if {[info exists ::env(DOVETAIL_LAYOUT_OUT)] && $::env(DOVETAIL_LAYOUT_OUT) ne ""} {
    set out [file normalize $::env(DOVETAIL_LAYOUT_OUT)]
} else {
    set out [file join $repo build layout clk]
}
file mkdir $out
set t_start [::tcl::clock::milliseconds]

# Port order and classes as the symbol (clk.sym): VDD VSS NB HOLD CH1N CH2N RT0N RT1N RT2N
set PORTS {{VDD 1 inout power} {VSS 2 inout ground} {NB 3 input signal} {HOLD 4 input signal}
           {CH1N 5 output signal} {CH2N 6 output signal} {RT0N 7 output signal} {RT1N 8 output signal}
           {RT2N 9 output signal}}

proc build_clk {out t_start} {
    global PORTS script_dir
    set TOP clk
    set paint [file join $out clk_paint.tcl]
    file delete -force $paint
    # the generator prints its progress on stderr; exec fails on a non-zero exit
    exec python3 [file join $script_dir clk_layout.py] $paint 2>@ stderr
    if {![file exists $paint]} { error "clk_layout.py wrote no $paint" }

    cellname rename (UNNAMED) $TOP
    load $TOP
    units microns
    source $paint
    if {![info exists ::clk_pins]} { error "$paint set no pin list (cut short?)" }
    foreach p $PORTS {
        lassign $p net idx cls use
        set k [lsearch -index 0 $::clk_pins $net]
        if {$k < 0} { error "no pin site for $net in $paint" }
        lassign [lindex $::clk_pins $k] n x y
        ll::pin $net met2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] $idx $cls $use
    }

    select top cell
    set bb [select bbox]
    select clear
    puts [format "clk: cell %s x %s um (%.1f um2)" \
        [ll::snap [expr {[lindex $bb 2] - [lindex $bb 0]}]] \
        [ll::snap [expr {[lindex $bb 3] - [lindex $bb 1]}]] \
        [expr {([lindex $bb 2] - [lindex $bb 0]) * ([lindex $bb 3] - [lindex $bb 1])}]]
    set saved [ll::save_all $TOP $out]
    ll::write_marks [file join $out $TOP.marks]
    puts "clk: wrote [join $saved {, }] and $TOP.gds, $TOP.marks to $out in\
     [expr {[::tcl::clock::milliseconds] - $t_start}] ms"
}

# No catch and no quit here: the flow sources this script inside its guard (flow/magic_layout.tcl), which
# reports an error and ends Magic.
build_clk $out $t_start
