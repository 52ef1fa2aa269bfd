# clk.tcl -- layout of the clock cell (blocks/clk/clk.sch) for the sky130A kit.
#
#   make layout BLOCK=clk        (Magic runs flow/magic_layout.tcl, which sources this script in a guard)
#
# The shapes come from blocks/clk/clk_layout.py (placement on a 0.46 um grid and a maze router, devices drawn
# from the kit's layers: its docstring gives the scheme), which this script runs with python3 and whose paint
# commands it sources.  Output folder: $DOVETAIL_LAYOUT_OUT, default build/layout/clk under the repository root.
# Written there: clk_paint.tcl (the generated commands), clk.mag, clk.gds and clk.marks, the sites of the planted
# faults (KIND NAME LAYER x1 y1 x2 y2, microns):
#   pin <port> met2 ...         each port's pad
#   cut rt1_line met2 ...       erasing met2 there opens the RT1N phase line (a segment of its route)
#   short ch1_ch2 met2 ...      painting met2 there joins the CH1N and CH2N port pads (nothing else lies between)
#   net RT1N met2 ...           a box on the RT1N port pad
#   gate <dev> <gate type> ...  the gate of the size faults' devices (OR0N for W, MB1 for L; one finger each, on a
#   diff <dev> <diff type> ...  diffusion of its own): the channel rectangle, L along x and W along y; the device's
#   far <dev> <diff type> x1 y x2 y   diffusion; its edge away from the rail (y1 = y2), where a wider finger grows.
# The cell is flat (no generator cells: the generator's "scale" fault does not apply); a size fault paints: W + dW
# is the diffusion type over the diffusion's width and the gate type over the gate's x range, dW beyond the far
# edge; L + dL is the gate type dL/2 beyond each side of the gate over its y range.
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
