# startup.tcl -- layout of the start-up cell (blocks/startup/startup.sch) for the sky130A kit, drawn from the
# kit's device generators and routed in li/met1/met2/met3 (met4 only to the MIM's top plate).
#
#   make layout BLOCK=startup       (Magic runs flow/magic_layout.tcl, which sources this script in a guard)
#
# Output folder: $DOVETAIL_LAYOUT_OUT, default build/layout/startup under the repository root.  Written there:
# startup.mag, the generated device cells' .mag, startup.gds and startup.marks (pins, the kick gate's cut site,
# a VREF-PG short site and a box on net KX, for fault planting; format in the specification's layout section).
#
# Floorplan (top cell, microns; y up), left to right:
#   - The pull-up chain MU0..MU15 (pfet 0.42/20, gates on VSS) in two stacks of one column each, neighbours
#     joined by met1 straps that alternate left and right, one met1 spine over every gate bar: stack A
#     (MU0..MU9, VDD end, its n-tap strip on top) under the hold-off MIM CX, stack B (MU10..MU15, KX end, its
#     n-tap below) beneath it.  CX (cap_mim_m3_1, 21.6 x 19.0 um as the schematic) covers stack A whole: capm.10
#     (no n-well, diffusion, tap, poly, li or met1 edge under the MIM's edge; neither sign-off deck checks it)
#     holds by construction (ll::mim_keepout: every li/met1 shape and device wholly inside the outline shrunk by
#     KEEP or outside it grown by KEEP); the nets leave stack A on met2.  Top plate (met4) = KX, bottom plate
#     (met3) = VDD.
#   - R0: three xhigh_po 0.35 x 28 um strips in series (E at the first strip's foot, D0 at the last one's head).
#   - The corridor: one vertical met3 line per net that joins parts (flow/layout_rows.tcl); the pins are the
#     lower ends of the port lines on the bottom edge.
#   - Four rows of the other devices (NMOS, PMOS, NMOS, PMOS from the bottom), each with its tap strip below and
#     its routing channel above (flow/layout_rows.tcl).

set script_dir [file dirname [file normalize [info script]]]
set repo [file dirname [file dirname $script_dir]]
source [file join $repo flow layout_lib.tcl]
source [file join $repo flow layout_rows.tcl]

if {[info exists ::env(DOVETAIL_LAYOUT_OUT)] && $::env(DOVETAIL_LAYOUT_OUT) ne ""} {
    set out [file normalize $::env(DOVETAIL_LAYOUT_OUT)]
} else {
    set out [file join $repo build layout startup]
}
file mkdir $out
set t_start [::tcl::clock::milliseconds]

# The devices of the rows, as the schematic (startup_sch.py): name, polarity, drain, gate, source, total W, L,
# fingers in layout (netgen adds parallel fingers' W).
set DEVICES {
    {MS   n KX   VREF KM   60   0.5 15}
    {MSL  n KM   D0   VSS  24   2   6}
    {MLT  n KM   KXB  VSS  1    0.5 1}
    {MI2  n KXB  KX   VSS  0.42 2   1}
    {MI4  n EN   KXB  VSS  0.42 2   1}
    {MD0  n D0   KXB  VSS  0.42 0.5 1}
    {MR0  n D0   D0   VSS  8    2   2}
    {MSX  n X    EN   D0   2    1   1}
    {MGC  n GC   EN   VSS  0.42 2   1}
    {MI1  p KXB  KX   VDD  0.42 2   1}
    {MI3  p EN   KXB  VDD  0.42 2   1}
    {MPE  p E1   KXB  VDD  0.42 1   1}
    {MPE2 p E    KXB  E1   0.42 1   1}
    {MCS  p SCL  KXB  VDD  0.42 4   1}
    {MCL  p PG   PG   SCL  12   6   3}
    {MT   n T    D0   VSS  15   2   4}
    {MCA  n DA   A    T    4    1   1}
    {MCB  n DB   B    T    4    1   1}
    {MND  n DN   DN   VSS  2    2   1}
    {MNO  n PG   DN   VSS  8    2   2}
    {MDN  n DN   KXB  VSS  0.42 0.5 1}
    {MZN  n Z    A    VSS  1    0.5 1}
    {MKZ  n PG   Z    VSS  0.42 4   1}
    {MPB2 n PB   NB   PBS  4    8   1}
    {MPBS n PBS  EN   VSS  1    0.5 1}
    {MLA  p DA   DA   VDD  2    4   1}
    {MLB  p DB   DB   VDD  2    4   1}
    {MOA  p DN   DA   VDD  2    4   1}
    {MDA  p DA   EN   VDD  0.42 0.5 1}
    {MDB  p DB   EN   VDD  0.42 0.5 1}
    {MZP  p Z    A    EN   0.42 4   1}
    {MOS  p SOB  KXB  VDD  2    1   1}
    {MOB  p PG   DB   SOB  8    4   2}
}
set ROWS {
    {MS MSL MLT MI2 MI4 MD0 MR0 MSX}
    {MI1 MI3 MPE MPE2 MCS MCL}
    {MT MCA MCB MND MNO MDN MZN MKZ MPB2 MPBS MGC}
    {MLA MDA MOA MLB MDB MZP MOS MOB}
}
# Corridor lines left to right: the left-hand parts' nets first (they enter from the left), VREF beside PG.
set LINES {VDD KX VSS E D0 VREF PG A B X GC NB PB KXB EN DA DB DN Z}
set PORTS {{VREF 1 input signal} {PG 2 inout signal} {A 3 input signal} {B 4 input signal}
           {X 5 inout signal} {GC 6 inout signal} {NB 7 input signal} {PB 8 inout signal}
           {VDD 9 inout power} {VSS 10 inout ground} {EN 11 output signal}}

proc build_startup {out t_start} {
    global DEVICES ROWS LINES PORTS
    # ------------------------------------------------------------------ choices
    set TOP    startup
    set KEEP   0.30   ;# MIM keep-out band
    set PITCH  1.75   ;# pull-up stack pitch (poly 0.36 and npc 0.32 apart)
    set NA     9      ;# pull-ups under the MIM (stack A; a tap strip above and below it: latch-up rule LU.3)
    set NMU    16
    set CXW    21.6   ;# the schematic's CX, W x L
    set CXL    19.0
    set WELLGAP 1.60  ;# n-well gap between the two stacks (the MIM's lower edge in its middle)
    set CPITCH 1.00   ;# corridor line pitch (via stacks of neighbouring lines on adjacent tracks stay 0.15 apart)
    set PINW   0.40
    set PINH   0.80
    set YMIN   1.40   ;# everything but the pins above this (the pin band)

    cellname rename (UNNAMED) $TOP
    load $TOP
    units microns

    # ------------------------------------------------------------------ pull-up stacks
    set c_mu [ll::gen sky130_fd_pr__pfet_01v8_lvt w 0.42 l 20 nf 1 m 1 guard 0]
    set c_r0 [ll::gen sky130_fd_pr__res_xhigh_po_0p35 l 28 nx 3 m 1 guard 0]
    set c_cx [ll::gen sky130_fd_pr__cap_mim_m3_1 w $CXW l $CXL m 1]
    load $TOP
    units microns
    # the pull-up's terminals (cell coordinates), read back
    # (ll::probe clips to its window: each window holds the whole shape and nothing else)
    set sdl [ll::probe $c_mu $TOP metal1 -100 -0.3 -9.99 0.3]
    set sdr [ll::probe $c_mu $TOP metal1 9.99 -0.3 100 0.3]
    set gt  [ll::probe $c_mu $TOP metal1 -100 0.3 100 2]
    set gb  [ll::probe $c_mu $TOP metal1 -100 -2 100 -0.3]
    set mbb [ll::probe $c_mu $TOP * -100 -100 100 100]
    if {$sdl eq {} || $sdr eq {} || $gt eq {} || $gb eq {}} { error "pull-up terminals not found: $sdl / $sdr / $gt / $gb" }
    set xl [ll::cx $sdl] ; set xr [ll::cx $sdr]
    set gx1 [lindex $gt 0] ; set gx2 [lindex $gt 2]
    set gtop [lindex $gt 3] ; set gbot [lindex $gb 1]
    set nwx [expr {max(-[lindex $mbb 0], [lindex $mbb 2]) + 0.03}]    ;# half width of the stacks' n-well
    set hw  [expr {[lindex $mbb 3]}]                                    ;# half height of one pull-up's well

    # stack B: MU15 at the bottom; its tap strip below it
    set tapB [expr {$YMIN + 0.50}]
    for {set k [expr {$NMU - 1}]} {$k >= $NA} {incr k -1} {
        set y($k) [ll::snap [expr {$tapB + 1.15 + ($NMU - 1 - $k) * $PITCH}]]
    }
    # stack A above it, MU0 on top
    set wellB2 [expr {$y($NA) + $hw + 0.01}]
    set y([expr {$NA - 1}]) [ll::snap [expr {$wellB2 + $WELLGAP + 0.25 + 0.235 + 1.15}]]
    for {set k [expr {$NA - 2}]} {$k >= 0} {incr k -1} { set y($k) [ll::snap [expr {$y([expr {$k + 1}]) + $PITCH}]] }
    set tapA [expr {$y(0) + 1.15}]
    set tapA2 [expr {$y([expr {$NA - 1}]) - 1.15}]
    set wellA1 [expr {$tapA2 - 0.235 - 0.25}]
    set wellA2 [expr {$tapA + 0.235 + 0.25}]

    # the MIM over stack A (capm centred on stack A's well)
    set cxbb [ll::probe $c_cx $TOP * -1000 -1000 1000 1000]
    set capm [ll::probe $c_cx $TOP mimcap -1000 -1000 1000 1000]
    set ccx [expr {([lindex $capm 0] + [lindex $capm 2]) / 2.0}]
    set ccy [expr {([lindex $capm 1] + [lindex $capm 3]) / 2.0}]
    set ymid [expr {($wellA1 + $wellA2) / 2.0}]
    ll::place $c_cx CX [expr {-$ccx}] [expr {$ymid - $ccy}]
    lassign [ll::at CX $capm] mx1 my1 mx2 my2
    if {$my1 > $wellA1 - $KEEP || $my2 < $wellA2 + $KEEP || $mx1 > -$nwx - $KEEP || $mx2 < $nwx + $KEEP} {
        error "CX ($mx1 $my1 $mx2 $my2) does not cover stack A's well with $KEEP um to spare"
    }
    if {$wellB2 > $my1 - $KEEP} { error "stack B's well reaches under the MIM's edge" }
    ll::mim_keepout $mx1 $my1 $mx2 $my2 $KEEP

    for {set k 0} {$k < $NMU} {incr k} {
        ll::place $c_mu MU$k 0 $y($k)
        ll::check_inside MU$k
    }
    # wells and taps
    ll::rect nwell -$nwx $wellA1 $nwx $wellA2
    ll::rect nwell -$nwx [expr {$tapB - 0.235 - 0.25}] $nwx $wellB2
    foreach tc [list $tapA $tapA2 $tapB] { lr::tap_strip p -9.50 9.50 $tc }
    # straps: U(k+1) joins MUk and MU(k+1), on the right for even k, on the left for odd k; none across the stacks
    for {set k 0} {$k < $NMU - 1} {incr k} {
        if {$k == $NA - 1} continue
        set j [expr {$k + 1}]
        if {$k % 2 == 0} {
            ll::rect met1 [expr {$gx2 + 0.14}] $y($j) [expr {[lindex $sdr 2] + 0.10}] $y($k)
        } else {
            ll::rect met1 [expr {[lindex $sdl 0] - 0.10}] $y($j) [expr {$gx1 - 0.14}] $y($k)
        }
    }
    # MU0's left pad (VDD) up to stack A's tap strip
    ll::rect met1 [expr {[lindex $sdl 0] - 0.10}] [expr {$y(0) - 0.10}] [expr {$gx1 - 0.14}] [expr {$tapA + 0.185}]
    ll::rect met1 [expr {[lindex $sdl 0] - 0.10}] [expr {$tapA - 0.185}] -9.40 [expr {$tapA + 0.185}]
    # the node between the stacks on met2: the last pull-up of A to the first of B, on the strap's side
    set k9 [expr {$NA - 1}]
    set xk [expr {$k9 % 2 == 0 ? $xr : $xl}]
    ll::via1 $xk $y($k9)
    ll::via1 $xk $y($NA)
    ll::wire met2 $xk $y($k9) $xk $y($NA) 0.30
    # gate spines (VSS)
    set ylast [expr {$NMU - 1}]
    ll::rect met1 -1.0 [expr {$y($k9) + $gbot}] 1.0 [expr {$y(0) + $gtop}]
    ll::rect met1 -1.0 [expr {$y($ylast) + $gbot}] 1.0 [expr {$y($NA) + $gtop}]

    # ------------------------------------------------------------------ R0
    set r0bb [ll::probe $c_r0 $TOP * -100 -100 100 100]
    set xr0 [ll::snap [expr {$nwx + 1.2 - [lindex $r0bb 0]}]]
    set yr0 [ll::snap [expr {($YMIN + 0.2 + $wellA2) / 2.0}]]
    if {$yr0 + [lindex $r0bb 1] < $YMIN} { set yr0 [ll::snap [expr {$YMIN - [lindex $r0bb 1]}]] }
    ll::place $c_r0 R0 $xr0 $yr0
    set rxs {}
    foreach sx {-0.83 0 0.83} {
        set p [ll::probe $c_r0 $TOP metal1 [expr {$sx - 0.01}] 10 [expr {$sx + 0.01}] 100]
        lappend rxs [ll::snap [expr {$xr0 + [ll::cx $p]}]]
        set ytp [ll::snap [expr {$yr0 + [ll::cy $p]}]]
    }
    set ybp [ll::snap [expr {2 * $yr0 - $ytp}]]
    lassign $rxs rx0 rx1 rx2
    ll::rect met1 [expr {$rx0 - 0.125}] [expr {$ytp - 0.40}] [expr {$rx1 + 0.125}] [expr {$ytp + 0.40}]
    ll::rect met1 [expr {$rx1 - 0.125}] [expr {$ybp - 0.40}] [expr {$rx2 + 0.125}] [expr {$ybp + 0.40}]
    set r0x2 [expr {$xr0 + [lindex $r0bb 2]}]

    # ------------------------------------------------------------------ corridor lines
    set xc0 [ll::snap [expr {max($r0x2, [lindex [ll::at CX $cxbb] 2]) + 1.2}]]
    set k 0
    foreach net $LINES {
        set lr::line($net) [ll::snap [expr {$xc0 + $k * $CPITCH}]]
        incr k
    }
    set xrow0 [expr {$xc0 + ($k - 1) * $CPITCH + 1.5 + $lr::GLEFT + 0.6}]

    # every net of the rows must reach a line if it leaves its row
    foreach d $DEVICES {
        lassign $d name pol dn gn sn W L nf
        lr::device $name $pol $dn $gn $sn $W $L $nf
    }
    set rowof {}
    set where {}
    set r 0
    foreach row $ROWS {
        foreach n $row {
            dict set rowof $n $r
            foreach t {d g s} {
                set net [dict get $lr::dev $n $t]
                if {$net eq "VDD" || $net eq "VSS"} { if {$t eq "s"} continue }
                dict lappend where $net $r
            }
        }
        incr r
    }
    if {[dict size $rowof] != [llength $DEVICES] || [llength [concat {*}$ROWS]] != [llength $DEVICES]} {
        error "a device is in no row or in two"
    }
    dict for {net rs} $where {
        set rs [lsort -unique $rs]
        set port [expr {[lsearch -index 0 $PORTS $net] >= 0}]
        if {([llength $rs] > 1 || $port || $net in {KX E D0}) && ![info exists lr::line($net)]} {
            error "net $net leaves its row but has no corridor line"
        }
    }

    # ------------------------------------------------------------------ rows
    set tapc [expr {$YMIN + 0.50}]
    set r 0
    set xmax 0
    foreach row $ROWS {
        set rr [lr::row $r $row $xrow0 $tapc $TOP]
        set xmax [expr {max($xmax, [dict get $rr x2])}]
        # the tap strip's rail to its line
        set rail [dict get $rr rail]
        ll::rect met1 [expr {$lr::line($rail) + 0.34}] [expr {$tapc - 0.185}] [dict get $rr x1] [expr {$tapc + 0.185}]
        lr::enter_right $rail $tapc 0.185
        set ytop_ch [lr::channel $r [dict get $rr top]]
        set tapc [ll::snap [expr {$ytop_ch + 0.45 + 0.235}]]
        incr r
    }
    set yrows_top [expr {$tapc - 0.235}]

    # ------------------------------------------------------------------ left-hand parts into the corridor
    # stack A: VDD from its tap strip, VSS from its spine; stack B: the same, and KX from MU15's left pad
    # (fixed points first, then the spines at the first pull-up row where the crossing is free)
    # R0: E at the first strip's foot, D0 at the last strip's head (anywhere along the 2 um contact)
    set yE {} ; set yD {}
    foreach dy {0 -0.6 0.6 -0.8 0.8} { lappend yE [expr {$ybp + $dy}] ; lappend yD [expr {$ytp + $dy}] }
    set ya {} ; set yb {}
    for {set k 1} {$k < $NA - 1} {incr k} { lappend ya $y($k) }
    for {set k [expr {$NA + 1}]} {$k < $NMU - 1} {incr k} { lappend yb $y($k) }
    foreach {net x cand} [list VDD 9.0 [list $tapA] VDD 9.0 [list $tapB] KX $xl [list $y($ylast)] \
                              E $rx0 $yE D0 $rx2 $yD VSS 0.0 $ya VSS 0.0 $yb] {
        set yy [lr::free_left $net $x $cand]
        ll::via1 $x $yy
        lr::enter_left $net $x $yy
    }
    # MIM bottom plate (met3) -> the VDD line (the leftmost: the met3 tab crosses no other line)
    set plate [ll::at CX [ll::probe $c_cx $TOP metal3 -1000 -1000 1000 1000]]
    ll::rect met3 [expr {[lindex $plate 2] - 0.5}] [expr {$ymid - 0.6}] [expr {$lr::line(VDD) + 0.15}] [expr {$ymid + 0.6}]
    lappend lr::lines_y(VDD) $ymid
    # MIM top plate (met4) -> a met4 strip up out of the MIM, across to the KX line, via3 onto it
    set ykx [ll::snap [expr {[lindex $plate 3] + 1.50}]]
    ll::wire met4 -3.0 $ymid -3.0 $ykx 0.60
    ll::wire met4 -3.0 $ykx $lr::line(KX) $ykx 0.60
    ll::via3 $lr::line(KX) $ykx
    lappend lr::lines_y(KX) $ykx

    lr::corridor_check
    # pins: the port lines run down to the bottom edge
    set ybot {}
    foreach p $PORTS { dict set ybot [lindex $p 0] 0.15 }
    lr::corridor_paint $ybot
    foreach p $PORTS {
        lassign $p net idx cls use
        set x $lr::line($net)
        ll::pin $net met3 [expr {$x - $PINW / 2}] 0 [expr {$x + $PINW / 2}] $PINH $idx $cls $use
    }

    # ------------------------------------------------------------------ marks for the planted faults
    # the kick's gate (Z) cut on its met2 stub just above the gate via
    lassign $lr::gstub(MKZ) gx gy
    ll::mark cut mkz_gate met2 [expr {$gx - 0.30}] [expr {$gy + 0.20}] [expr {$gx + 0.30}] [expr {$gy + 0.30}]
    # VREF and PG pins joined
    ll::mark short vref_pg met3 [expr {$lr::line(VREF) + $PINW / 2 - 0.10}] [expr {$PINH * 0.25}] \
                                [expr {$lr::line(PG) - $PINW / 2 + 0.10}] [expr {$PINH * 0.75}]
    # a box on the KX line
    set ykm [lindex [lsort -real $lr::lines_y(KX)] 0]
    ll::mark net KX met3 [expr {$lr::line(KX) - 0.10}] [expr {$ykm + 0.60}] [expr {$lr::line(KX) + 0.10}] [expr {$ykm + 0.90}]

    # ------------------------------------------------------------------ output
    select top cell
    set bb [select bbox]
    select clear
    puts [format "startup: cell %s x %s um (%.1f um2)" \
        [ll::snap [expr {[lindex $bb 2] - [lindex $bb 0]}]] \
        [ll::snap [expr {[lindex $bb 3] - [lindex $bb 1]}]] \
        [expr {([lindex $bb 2] - [lindex $bb 0]) * ([lindex $bb 3] - [lindex $bb 1])}]]
    set saved [ll::save_all $TOP $out]
    ll::write_marks [file join $out $TOP.marks]
    puts "startup: wrote [join $saved {, }] and $TOP.gds, $TOP.marks to $out in\
     [expr {[::tcl::clock::milliseconds] - $t_start}] ms"
}

# No catch and no quit here: the flow sources this script inside its guard (flow/magic_layout.tcl), which
# reports an error and ends Magic.
build_startup $out $t_start
