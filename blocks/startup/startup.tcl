# startup.tcl -- layout of the start-up cell (blocks/startup/startup.sch) for the
# sky130A kit, drawn from the kit's device generators and routed in li/met1/met2.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         blocks/startup/startup.tcl
#
# Output folder: $DOVETAIL_LAYOUT_OUT, default build/layout/startup under the repository
# root.  Written there: startup.mag, the generated device cells' .mag, startup.gds and
# startup.marks (pins, a gate cut, a VREF-PG short site and an internal-net box, for
# fault planting; format in the specification's layout section).
#
# Floorplan (top cell, microns; y up):
#   - CX, the 30 x 30 um MIM capacitor (cap_mim_m3_1), covers the whole cell.  Its
#     top plate (met4) is KX, its bottom plate (met3) is VDD (schematic: c0 = KX,
#     c1 = VDD).
#   - Under the MIM: the pull-up stack MU0..MU7 (one column, the guard rings of
#     neighbours sharing one tap band), MS (right, upright) and MK (bottom).
#   - capm.10 (the MIM outline must not cross n-well, diffusion, tap, poly, li or
#     met1 edges; neither sign-off deck checks it) is kept by construction: every
#     device is placed inside the MIM outline shrunk by KEEP, every li/met1 shape is
#     painted through ll::rect, which refuses a rectangle that is not wholly inside
#     that shrunk outline or wholly outside the outline grown by KEEP, and the nets
#     leave the MIM area on met2 only.
#   - A 2.2 um band below the MIM holds the four pins on the bottom edge (VDD, VSS,
#     PG, VREF from left to right; PG and VREF side by side with a clear met1
#     corridor), the via stack from KX's met2 up to the top plate (met3 island kept
#     capm.11's 1.34 um from the MIM) and the via2 onto the VDD bottom plate.

set script_dir [file dirname [file normalize [info script]]]
set repo [file dirname [file dirname $script_dir]]
source [file join $repo flow layout_lib.tcl]

if {[info exists ::env(DOVETAIL_LAYOUT_OUT)] && $::env(DOVETAIL_LAYOUT_OUT) ne ""} {
    set out [file normalize $::env(DOVETAIL_LAYOUT_OUT)]
} else {
    set out [file join $repo build layout startup]
}
file mkdir $out
set t_start [::tcl::clock::milliseconds]

# Terminal boxes of an instance in top-cell coordinates.
proc term {inst g key} { return [ll::at $inst [dict get $g $key]] }

# The whole cell is built inside one proc so that any error ends Magic with a
# non-zero exit status (an uncaught error in a batch script leaves it at 0).
proc build_startup {out t_start} {
    # ------------------------------------------------------------------ choices
    set TOP    startup
    set KEEP   0.30   ;# MIM keep-out band: li/met1/devices stay this far from the MIM edge
    set BAND   2.20   ;# height of the pin band below the MIM bottom plate
    set PINW   0.60   ;# pin metal width
    set PINH   0.80   ;# pin metal height (from the bottom edge)
    set WM1    0.30   ;# signal wire width, li and met1
    set WM2    0.30   ;# signal wire width, met2
    set SPINE  2.00   ;# width of the met1 spine joining the pull-up gates (under 3 um: no wide-metal rule)
    set GAPMK  1.00   ;# well-to-well gap between MK and MS

    # ------------------------------------------------------------------ devices
    cellname rename (UNNAMED) $TOP
    load $TOP
    units microns

    set c_pu  [ll::gen sky130_fd_pr__pfet_01v8_lvt w 0.42 l 20 nf 1 m 1]
    set c_ms  [ll::gen sky130_fd_pr__nfet_01v8_lvt w 20 l 0.5 nf 1 m 1]
    set c_mk  [ll::gen sky130_fd_pr__nfet_01v8_lvt w 0.42 l 8 nf 1 m 1]
    set c_cx  [ll::gen sky130_fd_pr__cap_mim_m3_1 w 30 l 30 m 1]
    load $TOP
    units microns

    set gP  [ll::mos_geom $c_pu $TOP]
    set gS  [ll::mos_geom $c_ms $TOP]
    set gK  [ll::mos_geom $c_mk $TOP]
    set cxbb [ll::probe $c_cx $TOP * -1000 -1000 1000 1000]
    set capm [ll::probe $c_cx $TOP mimcap -1000 -1000 1000 1000]

    # CX: bottom plate's lower-left corner at (0, BAND)
    ll::place $c_cx CX [expr {-[lindex $cxbb 0]}] [expr {$BAND - [lindex $cxbb 1]}]
    lassign [ll::at CX $capm] mx1 my1 mx2 my2
    ll::mim_keepout $mx1 $my1 $mx2 $my2 $KEEP
    set kx1 [expr {$mx1 + $KEEP}] ; set ky1 [expr {$my1 + $KEEP}]
    set kx2 [expr {$mx2 - $KEEP}] ; set ky2 [expr {$my2 - $KEEP}]

    # Pull-up stack: MU7 on top, MU0 at the bottom; neighbours share a tap band, so
    # the pitch is the ring's outer height less one ring width.
    lassign [dict get $gP bbox] pbx1 pby1 pbx2 pby2
    lassign [dict get $gP ring] prx1 pry1 prx2 pry2
    set prw   [dict get $gP ringw]
    set pitch [ll::snap [expr {($pry2 - $pry1) - $prw}]]
    set xpu   [expr {$kx1 - $pbx1}]
    for {set k 0} {$k < 8} {incr k} {
        set ypu($k) [ll::snap [expr {$ky2 - $pby2 - (7 - $k) * $pitch}]]
        ll::place $c_pu MU$k $xpu $ypu($k)
        ll::check_inside MU$k
    }

    # MS upright at the right edge, top aligned with the stack
    lassign [dict get $gS bbox] sbx1 sby1 sbx2 sby2
    set xms [expr {$kx2 - $sbx2}]
    set yms [expr {$ky2 - $sby2}]
    ll::place $c_ms MS $xms $yms
    ll::check_inside MS

    # MK at the bottom, right well edge GAPMK left of MS's
    lassign [dict get $gK bbox] kbx1 kby1 kbx2 kby2
    set xmk [expr {$xms + $sbx1 - $GAPMK - $kbx2}]
    set ymk [expr {$ky1 - $kby1}]
    ll::place $c_mk MK $xmk $ymk
    ll::check_inside MK

    # terminal boxes in top-cell coordinates
    foreach k {0 1 2 3 4 5 6 7} {
        foreach t {sdl sdr gt gb ring} { set PU($k,$t) [term MU$k $gP $t] }
    }
    foreach t {sdl sdr gt gb ring} { set S($t) [term MS $gS $t] ; set K($t) [term MK $gK $t] }

    # ------------------------------------------------------------------ pull-up chain
    # MU0's right pad is VDD, MUk's drain alternates left/right up the stack, MU7's
    # right pad is KX.  Straps run beside the pads, clear of the gate bars by 0.14 um
    # (met1.2).
    for {set k 0} {$k < 7} {incr k} {
        set j [expr {$k + 1}]
        if {$k % 2 == 0} {
            set pa $PU($k,sdl) ; set pb $PU($j,sdl)
            set xa [expr {[lindex $pa 0] - 0.10}]
            set xb [expr {[lindex $PU($k,gt) 0] - 0.14}]
        } else {
            set pa $PU($k,sdr) ; set pb $PU($j,sdr)
            set xa [expr {[lindex $PU($k,gt) 2] + 0.14}]
            set xb [expr {[lindex $pa 2] + 0.10}]
        }
        ll::rect met1 $xa [lindex $pa 1] $xb [lindex $pb 3]
    }

    # Gates of the stack: one met1 spine across every gate bar -> VSS
    set ysp1 [lindex $PU(0,gb) 1]
    set ysp2 [lindex $PU(7,gt) 3]
    ll::rect met1 [expr {$xpu - $SPINE/2}] $ysp1 [expr {$xpu + $SPINE/2}] $ysp2

    # MU0's right pad (source) to the n-well tap ring (VDD)
    set y0 $ypu(0)
    set xr0 [expr {[lindex $PU(0,ring) 2] - $prw/2.0}]
    ll::wire met1 [ll::cx $PU(0,sdr)] $y0 $xr0 $y0 $WM1
    ll::mcon $xr0 $y0

    # VDD leaves the tap ring from MU0's bottom tap band on met2
    set x_vdd [expr {$xpu - 7.0}]
    set yrb   [expr {[lindex $PU(0,ring) 1] + $prw/2.0}]
    set y_vdd_v [expr {$yrb - 0.60}]
    ll::mcon $x_vdd $yrb
    ll::wire met1 $x_vdd $yrb $x_vdd $y_vdd_v $WM1
    ll::via1 $x_vdd $y_vdd_v

    # ------------------------------------------------------------------ KX
    # MU7's right pad -> MS's left column (MS drain)
    set y7 $ypu(7)
    if {$y7 - $WM1/2 < [lindex $S(sdl) 1] || $y7 + $WM1/2 > [lindex $S(sdl) 3]} {
        error "MS drain column $S(sdl) does not reach MU7 row $y7"
    }
    set xs_l [ll::cx $S(sdl)]
    ll::wire met1 [ll::cx $PU(7,sdr)] $y7 $xs_l $y7 $WM1

    # a second KX run from MS's column, low down, over to MK's gate
    set y_kxh [expr {[lindex $S(sdl) 1] + 0.80}]
    set x_kx  [expr {$xmk + 1.0}]          ;# the KX drop to MK's top gate bar
    set x_kxd [expr {$x_kx - 1.0}]         ;# the KX drop on met2 to the top plate
    ll::wire met1 $x_kxd $y_kxh $xs_l $y_kxh $WM1
    ll::via1 $x_kxd $y_kxh

    # the drop to MK's gate: met1, an li bridge (the "cut" site), met1
    set y_b1 [expr {$y_kxh - 1.5}]
    set y_b2 [expr {$y_b1 - 1.4}]
    ll::wire met1 $x_kx $y_kxh $x_kx $y_b1 $WM1
    ll::mcon $x_kx $y_b1
    ll::wire li $x_kx $y_b1 $x_kx $y_b2 $WM1
    ll::mcon $x_kx $y_b2
    ll::wire met1 $x_kx $y_b2 $x_kx [ll::cy $K(gt)] $WM1
    ll::mark cut mk_gate li [expr {$x_kx - 0.25}] [expr {$y_b2 + 0.40}] \
                            [expr {$x_kx + 0.25}] [expr {$y_b1 - 0.40}]
    ll::mark net KX met1 [expr {$x_kx + 0.5}] [expr {$y_kxh - 0.10}] \
                         [expr {$x_kx + 1.5}] [expr {$y_kxh + 0.10}]

    # ------------------------------------------------------------------ VSS
    # MS's right column (source) to its tap ring
    set yms_c [ll::snap $yms]
    set xr_s [expr {[lindex $S(ring) 2] - [dict get $gS ringw]/2.0}]
    ll::wire met1 [ll::cx $S(sdr)] $yms_c $xr_s $yms_c $WM1
    ll::mcon $xr_s $yms_c
    # MS's tap ring to MK's tap ring (li), the two rings being VSS
    set rkw [dict get $gK ringw]
    lassign $K(ring) rkx1 rky1 rkx2 rky2
    lassign $S(ring) rsx1 rsy1 rsx2 rsy2
    ll::rect li [expr {$rkx2 - $rkw}] [expr {$rky2 - $rkw}] [expr {$rsx1 + $WM1}] $rky2
    ll::rect li $rsx1 [expr {$rky2 - $rkw}] [expr {$rsx1 + $WM1}] [expr {$rsy1 + [dict get $gS ringw]}]
    # MK's left pad (source) to its ring and on to the pull-up gate spine
    set yk [ll::snap $ymk]
    set xr_k [expr {$rkx1 + $rkw/2.0}]
    set x_vssv [expr {$xpu + 0.5}]
    ll::wire met1 [ll::cx $K(sdl)] $yk $x_vssv $yk $WM1
    ll::mcon $xr_k $yk
    ll::wire met1 $x_vssv $yk $x_vssv [expr {$ysp1 + 0.2}] $WM1
    # VSS leaves the spine on met2
    set x_vss [expr {$xpu - 0.5}]
    set y_vss_v [expr {$y0 + $pitch / 2.0}]
    ll::via1 $x_vss $y_vss_v

    # ------------------------------------------------------------------ VREF, PG
    # MS's bottom gate bar (VREF): via1 with its top on the bar's top edge
    set x_vref [ll::cx $S(gb)]
    set y_vref_v [expr {[lindex $S(gb) 3] - 0.16}]
    ll::via1 $x_vref $y_vref_v
    # MK's right pad (drain, PG): via1 just beyond the pad
    set x_pg [expr {[lindex $K(sdr) 2] + 0.10}]
    ll::via1 $x_pg $yk

    # ------------------------------------------------------------------ pin band
    set ypin [expr {$PINH / 2.0}]
    foreach {net x yv} [list VDD $x_vdd $y_vdd_v VSS $x_vss $y_vss_v \
                             PG $x_pg $yk VREF $x_vref $y_vref_v] {
        ll::wire met2 $x $yv $x $ypin $WM2
        ll::via1 $x $ypin
    }
    ll::pin VREF met1 [expr {$x_vref - $PINW/2}] 0 [expr {$x_vref + $PINW/2}] $PINH 1 input signal
    ll::pin PG   met1 [expr {$x_pg - $PINW/2}]   0 [expr {$x_pg + $PINW/2}]   $PINH 2 output signal
    ll::pin VDD  met1 [expr {$x_vdd - $PINW/2}]  0 [expr {$x_vdd + $PINW/2}]  $PINH 3 inout power
    ll::pin VSS  met1 [expr {$x_vss - $PINW/2}]  0 [expr {$x_vss + $PINW/2}]  $PINH 4 inout ground
    # the corridor between PG and VREF: one met1 box here joins the two pins
    ll::mark short vref_pg met1 [expr {$x_pg + $PINW/2 - 0.10}] [expr {$PINH * 0.25}] \
                                [expr {$x_vref - $PINW/2 + 0.10}] [expr {$PINH * 0.75}]

    # VDD onto the bottom plate: a met3 tab below the plate, via2 to the VDD met2
    set yplate [expr {$my1 - ([lindex $capm 1] - [lindex $cxbb 1])}]
    set y_vdd_2 [expr {$yplate - 0.75}]
    ll::rect met3 [expr {$x_vdd - 0.30}] [expr {$y_vdd_2 - 0.30}] [expr {$x_vdd + 0.30}] $yplate
    ll::via2 $x_vdd $y_vdd_2

    # KX onto the top plate: met2 -> via2 -> met3 island (capm.11: 1.34 um from the
    # MIM) -> via3 -> a met4 strip that runs up onto the top plate's met4
    ll::wire met2 $x_kxd $y_kxh $x_kxd $ypin $WM2
    set x_v3 [expr {$x_kxd + 1.10}]
    ll::rect met3 [expr {$x_kxd - 0.30}] 0 [expr {$x_v3 + 0.40}] [expr {$my1 - 1.50}]
    ll::via2 $x_kxd $ypin
    ll::via3 $x_v3 $ypin
    ll::wire met4 $x_v3 $ypin $x_v3 [expr {$my1 + 1.0}] 0.60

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

if {[catch {build_startup $out $t_start} err]} {
    puts stderr "startup.tcl: $err"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
