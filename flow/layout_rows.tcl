# layout_rows.tcl -- rows of generated MOS devices, routed through a channel above each row and a corridor of
# vertical met3 lines beside the rows.  Source it after layout_lib.tcl.
#
# The scheme (all coordinates microns, top cell, y up):
# - A row holds devices of one polarity side by side, unrotated (gate length along x), with their diffusion
#   bottoms on one baseline.  The kit's generator draws every device with guard 0 and gate contacts on top only
#   (botc 0); the row has its own tap strip below the baseline (p-tap for NMOS, n-tap in the row's n-well for
#   PMOS), which is the body of every device of the row.
# - Inside a device: the gate bars are joined by one met1 strap along the top, run on to the left of the first
#   diffusion column, where a via1 takes the gate up; the source columns (even) and drain columns (odd) are each
#   joined by a met2 strap across the device (via1 on every column), unless the source is the row's rail: then
#   each source column's met1 runs down onto the tap strip.  Every terminal leaves upward on a met2 stub: the
#   gate from left of column 0, the source from column 0, the drain from its last column, so that no stub
#   crosses a strap of another net.
# - The channel above a row holds one met1 track per net (tracks shared by nets whose spans do not overlap,
#   left-edge packing); each stub ends on its net's track with a via1.
# - A net that leaves the row (another row, a pin, a part drawn apart) has a met3 line in the corridor, a band
#   of vertical lines left of the rows; its tracks run left into the corridor and drop onto the line with a
#   via1 + met2 + via2.  Parts left of the corridor enter it from the left on met2 (lr::enter_left).  Every
#   met1/met2 crossing in the corridor is recorded and checked against every other before anything is painted
#   (lr::corridor_check): two nets' crossings may not come within a spacing of each other.

namespace eval lr {
    variable dev        ;# inst -> dict
    variable stubs {}   ;# {row net x y}
    variable entries {} ;# {net y side xa xb layer}
    variable line       ;# net -> x of its corridor line
    variable lines_y    ;# net -> list of y it must reach
    variable TRACK 0.46 ;# channel track pitch (met1 0.26 wide: a via1 pad on one track keeps 0.17 from the next)
    variable TW 0.26    ;# track width
    variable GAPX 1.35  ;# last diffusion column of a device to the first column of the next
    variable GLEFT 0.60 ;# gate via left of column 0
}

# Column centres (cell x) of a generated device: nf fingers of length L at the generator's pitch L + 0.29.
proc lr::col_x {nf L i} { return [expr {($i - $nf / 2.0) * ($L + 0.29)}] }

# Geometry of one generated device cell: column met1 y extent and the top gate bars' y extent (cell coordinates),
# read back from the cell; an error if the columns are not where the pitch puts them.
proc lr::geom {cell top nf L} {
    set x0 [lr::col_x $nf $L 0]
    set c [ll::probe $cell $top metal1 [expr {$x0 - 0.02}] -1000 [expr {$x0 + 0.02}] 1000]
    if {$c eq {}} { error "lr::geom: no column metal at x=$x0 in $cell" }
    set xg [expr {$x0 + ($L + 0.29) / 2.0}]
    set g [ll::probe $cell $top metal1 [expr {$xg - 0.02}] [expr {[lindex $c 3] + 0.01}] [expr {$xg + 0.02}] 1000]
    if {$g eq {}} { error "lr::geom: no gate bar above the columns of $cell" }
    set xl [lr::col_x $nf $L $nf]
    set c2 [ll::probe $cell $top metal1 [expr {$xl - 0.02}] -1000 [expr {$xl + 0.02}] 1000]
    if {$c2 eq {} || abs([lindex $c2 1] - [lindex $c 1]) > 0.001} { error "lr::geom: last column of $cell not at x=$xl" }
    return [dict create cy1 [lindex $c 1] cy2 [lindex $c 3] gy1 [lindex $g 1] gy2 [lindex $g 3]]
}

# Declare a device: name, polarity n|p, drain gate source nets, total W, L, fingers.
proc lr::device {name pol d g s W L nf} {
    variable dev
    set w [expr {double($W) / $nf}]
    if {abs($w / 0.005 - round($w / 0.005)) > 1e-6} { error "lr::device $name: W/nf = $w is off the grid" }
    dict set dev $name [dict create pol $pol d $d g $g s $s W $W L $L nf $nf w [ll::snap $w]]
}

# Place a row.  names: devices left to right; x0: the first device's column 0; tapc: the tap strip's centre.
# Returns a dict: top (highest gate bar), x2 (right end of the row's shapes), rail.
proc lr::row {r names x0 tapc top_cell} {
    variable dev
    variable stubs
    variable GAPX
    variable GLEFT
    set pol [dict get $dev [lindex $names 0] pol]
    set rail [expr {$pol eq "n" ? "VSS" : "VDD"}]
    set base [ll::snap [expr {$tapc + 0.235 + 0.60}]]
    set x $x0
    set ytop $base
    foreach n $names {
        set d [dict get $dev $n]
        if {[dict get $d pol] ne $pol} { error "lr::row $r: $n is not of polarity $pol" }
        set model [expr {$pol eq "n" ? "sky130_fd_pr__nfet_01v8_lvt" : "sky130_fd_pr__pfet_01v8_lvt"}]
        set nf [dict get $d nf] ; set L [dict get $d L] ; set w [dict get $d w]
        set cell [ll::gen $model w $w l $L nf $nf m 1 guard 0 botc 0]
        load $top_cell
        units microns
        set g [lr::geom $cell $top_cell $nf $L]
        set ox [ll::snap [expr {$x - [lr::col_x $nf $L 0]}]]
        set oy [ll::snap [expr {$base - [dict get $g cy1]}]]
        ll::place $cell $n $ox $oy
        ll::check_inside $n
        set cx {}
        for {set i 0} {$i <= $nf} {incr i} { lappend cx [ll::snap [expr {$ox + [lr::col_x $nf $L $i]}]] }
        set gy1 [expr {$oy + [dict get $g gy1]}] ; set gy2 [expr {$oy + [dict get $g gy2]}]
        set cy2 [expr {$oy + [dict get $g cy2]}]
        set ytop [expr {max($ytop, $gy2)}]
        # gate: one strap over every bar, on to the left of column 0, via1 there
        set xgv [expr {[lindex $cx 0] - $GLEFT}]
        ll::rect met1 [expr {$xgv - 0.16}] $gy1 [expr {[lindex $cx end-1] + ($L + 0.29) / 2.0 + $L / 2.0 - 0.02}] $gy2
        set ygv [expr {($gy1 + $gy2) / 2.0}]
        ll::via1 $xgv $ygv
        lappend stubs [list $r [dict get $d g] $xgv $ygv]
        variable gstub
        set gstub($n) [list $xgv $ygv]
        # source and drain
        set ys [expr {$base + min(0.25, $w / 2.0)}]
        set yd [expr {$base + max($w - 0.25, $w / 2.0)}]
        set scols {} ; set dcols {}
        for {set i 0} {$i <= $nf} {incr i} {
            if {$i % 2 == 0} { lappend scols [lindex $cx $i] } else { lappend dcols [lindex $cx $i] }
        }
        foreach xc $dcols { ll::via1 $xc $yd }
        if {[llength $dcols] > 1} { ll::wire met2 [lindex $dcols 0] $yd [lindex $dcols end] $yd 0.30 }
        lappend stubs [list $r [dict get $d d] [lindex $dcols end] $yd]
        if {[dict get $d s] eq $rail} {
            foreach xc $scols {
                ll::rect met1 [expr {$xc - 0.115}] [expr {$tapc - 0.10}] [expr {$xc + 0.115}] [expr {$base + 0.10}]
            }
        } else {
            foreach xc $scols { ll::via1 $xc $ys }
            if {[llength $scols] > 1} { ll::wire met2 [lindex $scols 0] $ys [lindex $scols end] $ys 0.30 }
            lappend stubs [list $r [dict get $d s] [lindex $scols 0] $ys]
        }
        set x [expr {[lindex $cx end] + $GAPX}]
    }
    set x2 [expr {$x - $GAPX + 0.6}]
    set x1 [expr {$x0 - $GLEFT - 0.6}]
    lr::tap_strip $pol $x1 $x2 $tapc
    if {$pol eq "p"} {
        ll::rect nwell [expr {$x1 - 0.25}] [expr {$tapc - 0.235 - 0.25}] [expr {$x2 + 0.25}] [expr {$ytop + 0.20}]
    }
    return [dict create top [ll::snap $ytop] x1 $x1 x2 $x2 rail $rail tapc $tapc]
}

# A tap strip from x1 to x2 centred on y: diffusion 0.47 tall, contacts, li, mcon and a met1 rail on top.
proc lr::tap_strip {pol x1 x2 y} {
    set tap  [expr {$pol eq "n" ? "psubdiff" : "nsubdiff"}]
    set cont [expr {$pol eq "n" ? "psubdiffcont" : "nsubdiffcont"}]
    ll::rect $tap $x1 [expr {$y - 0.235}] $x2 [expr {$y + 0.235}]
    ll::rect li $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    ll::rect met1 $x1 [expr {$y - 0.185}] $x2 [expr {$y + 0.185}]
    for {set xc [expr {$x1 + 0.25}]} {$xc <= $x2 - 0.25} {set xc [expr {$xc + 0.40}]} {
        ll::square $cont $xc $y 0.17
        ll::square mcon $xc $y 0.17
    }
}

# Route the channel above row r, whose devices reach up to ytop (a net with a corridor line, lr::line, runs its
# track into the corridor).
# Returns the channel's top y.
proc lr::channel {r ytop} {
    variable stubs
    variable line
    variable entries
    variable TRACK
    set nets {}
    foreach s $stubs {
        lassign $s sr net x y
        if {$sr != $r} continue
        if {![dict exists $nets $net]} { dict set nets $net [list $x $x] }
        lassign [dict get $nets $net] a b
        dict set nets $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    }
    # intervals: corridor nets reach their line (left of everything)
    set iv {}
    dict for {net ab} $nets {
        lassign $ab a b
        if {[info exists line($net)]} { set a [expr {$line($net) + 0.50}] }
        lappend iv [list $net [expr {$a - 0.30}] [expr {$b + 0.30}]]
    }
    set iv [lsort -real -index 1 $iv]
    set ends {}
    set track {}
    foreach i $iv {
        lassign $i net a b
        set t -1
        for {set k 0} {$k < [llength $ends]} {incr k} {
            if {[lindex $ends $k] < $a - 0.45} { set t $k ; break }
        }
        if {$t < 0} { set t [llength $ends] ; lappend ends $b } else { lset ends $t $b }
        dict set track $net $t
    }
    variable TW
    set y0 [expr {$ytop + 0.45}]
    foreach i $iv {
        lassign $i net a b
        set yt [ll::snap [expr {$y0 + [dict get $track $net] * $TRACK}]]
        ll::rect met1 [expr {$a + 0.15}] [expr {$yt - $TW / 2.0}] [expr {$b - 0.15}] [expr {$yt + $TW / 2.0}]
        variable tracky
        set tracky($r,$net) $yt
        if {[info exists line($net)]} { lr::enter_right $net $yt }
    }
    foreach s $stubs {
        lassign $s sr net x y
        if {$sr != $r} continue
        set yt [ll::snap [expr {$y0 + [dict get $track $net] * $TRACK}]]
        ll::wire met2 $x $y $x $yt 0.30
        ll::via1 $x $yt
    }
    return [ll::snap [expr {$y0 + ([llength $ends] - 1) * $TRACK + 0.45}]]
}

# A track (met1, from the right) drops onto its net's corridor line at y: via1 0.5 right of the line, met2 to the
# line, via2 on it.
proc lr::enter_right {net y {h 0.16}} {
    variable line
    variable entries
    variable lines_y
    set xl $line($net)
    lappend entries [list $net $y right [expr {$xl - 0.19}] [expr {$xl + 0.66}] met2 0.185]
    lappend entries [list $net $y right [expr {$xl + 0.34}] 1e9 met1 $h]
    lappend lines_y($net) $y
}

# A part left of the corridor reaches its net's line at y on met2 from x (paints the met2 and the via2).
proc lr::enter_left {net x y} {
    variable line
    variable entries
    variable lines_y
    set xl $line($net)
    lappend entries [list $net $y left $x [expr {$xl + 0.19}] met2 0.185]
    lappend lines_y($net) $y
}

# Every pair of crossings of two nets in the corridor must keep met1/met2 spacing (0.14 um; each crossing
# is recorded with its half height: a via1 pad 0.16, a via2 pad 0.185, a tap rail 0.185).
proc lr::corridor_check {} {
    variable entries
    set n [llength $entries]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $entries $i] na ya sa xa1 xa2 la ha
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $entries $j] nb yb sb xb1 xb2 lb hb
            if {$na eq $nb || $la ne $lb} continue
            if {abs($ya - $yb) >= $ha + $hb + 0.14 - 1e-6} continue
            if {$xa2 + 0.15 <= $xb1 || $xb2 + 0.15 <= $xa1} continue
            error "corridor: $na ($la at y=$ya, x $xa1..$xa2) collides with $nb (y=$yb, x $xb1..$xb2)"
        }
    }
}

# Paint the corridor: the entries' vias and met2, and each line from its lowest to its highest y (ybot: a lower
# end for lines that carry a pin).
proc lr::corridor_paint {ybot_of} {
    variable entries
    variable line
    variable lines_y
    foreach e $entries {
        lassign $e net y side xa xb layer h
        set xl $line($net)
        if {$side eq "right" && $layer eq "met2"} {
            ll::via1 [expr {$xl + 0.50}] $y
            ll::wire met2 $xl $y [expr {$xl + 0.50}] $y 0.30
            ll::via2 $xl $y
        } elseif {$side eq "left"} {
            ll::wire met2 $xa $y $xl $y 0.30
            ll::via2 $xl $y
        }
    }
    foreach net [array names line] {
        if {![info exists lines_y($net)]} { error "corridor line $net reaches nothing" }
        set ys [lsort -real $lines_y($net)]
        set y1 [lindex $ys 0] ; set y2 [lindex $ys end]
        if {[dict exists $ybot_of $net]} { set y1 [dict get $ybot_of $net] }
        ll::rect met3 [expr {$line($net) - 0.15}] [expr {$y1 - 0.15}] [expr {$line($net) + 0.15}] [expr {$y2 + 0.19}]
    }
}

# 1 if a crossing of NET at y over x xa..xb on LAYER would come too close to another net's crossing.
proc lr::collides {net y xa xb layer {h 0.185}} {
    variable entries
    foreach e $entries {
        lassign $e nb yb sb xb1 xb2 lb hb
        if {$nb eq $net || $lb ne $layer} continue
        if {abs($y - $yb) >= $h + $hb + 0.14 - 1e-6} continue
        if {$xb + 0.15 <= $xb1 || $xb2 + 0.15 <= $xa} continue
        return 1
    }
    return 0
}

# The first y of CANDIDATES at which NET can enter its line from the left starting at x.
proc lr::free_left {net x candidates} {
    variable line
    foreach y $candidates {
        if {![lr::collides $net $y $x [expr {$line($net) + 0.19}] met2]} { return $y }
    }
    error "no free y for $net into the corridor from x=$x among $candidates"
}
