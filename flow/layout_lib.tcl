# layout_lib.tcl -- small Magic Tcl procs shared by the block layout scripts
# (blocks/*/<block>.tcl).  Source it from a script run as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc SCRIPT.tcl
#
# Conventions
# - All coordinates are microns in the top cell; every value is snapped to the
#   kit's 5 nm manufacturing grid before it reaches Magic.
# - Devices come from the kit's generators (magic::gencell_makecell), one cell per
#   distinct parameter set, placed with their origin (the device centre) at a
#   given point: the generator draws the device centred on (0,0), unrotated.
# - Terminal positions are read back from the generated cells (ll_probe), not typed in.
# - The MIM keep-out (sky130 design rules, capm.10: a MIM outline must not cross an
#   n-well, diffusion, tap, poly, li or met1 edge; neither sign-off deck checks it)
#   is enforced here: once ll_mim_keepout is set, every li/met1/mcon/via1 rectangle
#   painted through ll_rect must lie wholly inside the MIM outline shrunk by the
#   margin, or wholly outside it grown by the margin, and ll_check_inside does the
#   same for placed devices.  Only met2 (and the capacitor's own met3/met4) crosses.

namespace eval ll {
    variable grid 0.005
    variable keepout {}
    variable marks {}
    # layers held to the MIM keep-out rule (paint names as Magic knows them)
    variable keepout_layers {li locali met1 metal1 m1 mcon viali via1 m2contact}
}

# ---------------------------------------------------------------- numbers
proc ll::snap {v} {
    variable grid
    return [format %.3f [expr {round(double($v) / $grid) * $grid}]]
}

# ---------------------------------------------------------------- painting
# Paint LAYER over the rectangle (x1,y1)-(x2,y2) in the edit cell.
proc ll::rect {layer x1 y1 x2 y2} {
    set xa [ll::snap [expr {min($x1, $x2)}]]
    set xb [ll::snap [expr {max($x1, $x2)}]]
    set ya [ll::snap [expr {min($y1, $y2)}]]
    set yb [ll::snap [expr {max($y1, $y2)}]]
    ll::keepout_check $layer $xa $ya $xb $yb
    box values $xa $ya $xb $yb
    paint $layer
    return [list $xa $ya $xb $yb]
}

# A Manhattan wire of width W on LAYER from (x1,y1) to (x2,y2); the ends are
# extended by W/2 so that wires meeting at a corner overlap fully.
proc ll::wire {layer x1 y1 x2 y2 w} {
    set h [expr {$w / 2.0}]
    if {$x1 != $x2 && $y1 != $y2} {
        error "ll::wire: ($x1,$y1)-($x2,$y2) is not Manhattan"
    }
    return [ll::rect $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] \
                            [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]]
}

# An L-shaped route: first along x, then along y.
proc ll::wire_xy {layer x1 y1 x2 y2 w} {
    ll::wire $layer $x1 $y1 $x2 $y1 $w
    ll::wire $layer $x2 $y1 $x2 $y2 $w
}

# A square of SIZE centred on (x,y).
proc ll::square {layer x y size} {
    set h [expr {$size / 2.0}]
    return [ll::rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
}

# Contacts.  Magic's sky130A layers draw mcon as the 0.17 um cut; via1, via2 and
# via3 as the cut plus its minimum enclosure (0.26, 0.28, 0.32 um).  The metal
# pads add the directional enclosure on all four sides (met1.5: 0.06 around
# mcon; via 0.03 on met1/met2; via2 0.045 on met2, 0.025 on met3; via3 0.03 on
# met3, 0.005 on met4), so each proc is DRC-clean on its own.
proc ll::mcon {x y} {
    ll::square met1 $x $y 0.29
    ll::square li   $x $y 0.17
    ll::square mcon $x $y 0.17
}
proc ll::via1 {x y} {
    ll::square met1 $x $y 0.32
    ll::square met2 $x $y 0.32
    ll::square via1 $x $y 0.26
}
proc ll::via2 {x y} {
    ll::square met2 $x $y 0.37
    ll::square met3 $x $y 0.37
    ll::square via2 $x $y 0.28
}
proc ll::via3 {x y} {
    ll::square met3 $x $y 0.38
    ll::square met4 $x $y 0.38
    ll::square via3 $x $y 0.32
}
# Vias are placed side by side where a route changes more than one layer (on a
# met3 island, for example), not stacked on one point.

# ---------------------------------------------------------------- keep-out
# Declare a MIM outline (x1 y1 x2 y2) and the margin kept clear around its edge.
proc ll::mim_keepout {x1 y1 x2 y2 margin} {
    variable keepout
    set keepout [list $x1 $y1 $x2 $y2 $margin]
}

# 1 if the rectangle is wholly inside the outline shrunk by the margin or wholly
# outside the outline grown by it; 0 if it would straddle the MIM edge.
proc ll::keepout_ok {xa ya xb yb} {
    variable keepout
    if {$keepout eq {}} { return 1 }
    lassign $keepout x1 y1 x2 y2 m
    set inside [expr {$xa >= $x1 + $m && $xb <= $x2 - $m && $ya >= $y1 + $m && $yb <= $y2 - $m}]
    set outside [expr {$xb <= $x1 - $m || $xa >= $x2 + $m || $yb <= $y1 - $m || $ya >= $y2 + $m}]
    return [expr {$inside || $outside}]
}

proc ll::keepout_check {layer xa ya xb yb} {
    variable keepout_layers
    if {[lsearch -exact $keepout_layers $layer] < 0} { return }
    if {![ll::keepout_ok $xa $ya $xb $yb]} {
        error "MIM keep-out (capm.10): $layer $xa $ya $xb $yb crosses the MIM edge band"
    }
}

# Check a placed instance's bounding box against the keep-out.
proc ll::check_inside {inst} {
    lassign [ll::inst_bbox $inst] xa ya xb yb
    if {![ll::keepout_ok $xa $ya $xb $yb]} {
        error "MIM keep-out (capm.10): instance $inst ($xa $ya $xb $yb) crosses the MIM edge band"
    }
}

# ---------------------------------------------------------------- devices
# Generate a device cell from the kit's generator with loose key/value pairs
# (never a braced list) and return its cell name.  The generators draw in
# Magic's default units, so the units are switched back for the call.
proc ll::gen {device args} {
    units default
    box values 0 0 0 0
    set g [magic::gencell_makecell sky130::$device {*}$args]
    units microns
    return $g
}

# Place cell CELL as instance INST with its origin at (x,y) in the edit cell.
proc ll::place {cell inst x y} {
    set x [ll::snap $x]
    set y [ll::snap $y]
    box values $x $y $x $y
    getcell $cell child 0 0 parent $x $y
    identify $inst
    select clear
    variable origin
    set origin($inst) [list $x $y]
    return $inst
}

proc ll::inst_bbox {inst} {
    select cell $inst
    set bb [select bbox]
    select clear
    return $bb
}

proc ll::inst_origin {inst} {
    variable origin
    return $origin($inst)
}

# Bounding box of LAYER within the region (x1 y1 x2 y2) of cell CELL, in the
# cell's own coordinates ({} if there is none).  TOP is reloaded afterwards.
proc ll::probe {cell top layer x1 y1 x2 y2} {
    load $cell
    select clear
    box values $x1 $y1 $x2 $y2
    if {$layer eq "*"} { select area } else { select area $layer }
    set found [llength [lindex [what -list] 0]]
    set bb [select bbox]
    select clear
    load $top
    if {!$found} { return {} }
    return $bb
}

# Terminal geometry of a generated MOSFET cell (gate length along x, width along y,
# one finger), read back from the cell: a dict of bounding boxes in cell
# coordinates -- sdl/sdr: the left/right source-drain met1 pads; gt/gb: the top and
# bottom gate met1 bars; ring: the outer edge of the guard ring; ringw: its width.
proc ll::mos_geom {cell top} {
    lassign [ll::probe $cell $top * -1000 -1000 1000 1000] bx1 by1 bx2 by2
    set g [dict create bbox [list $bx1 $by1 $bx2 $by2]]
    # diffusion contacts (either polarity) left and right of the gate
    foreach side {sdl sdr} xr [list [list -1000 -0.001] [list 0.001 1000]] {
        set c {}
        foreach t {pdiffc ndiffc} {
            set c [ll::probe $cell $top $t [lindex $xr 0] -1000 [lindex $xr 1] 1000]
            if {$c ne {}} break
        }
        lassign $c cx1 cy1 cx2 cy2
        set m [ll::probe $cell $top metal1 [expr {$cx1 - 0.1}] [expr {$cy1 - 0.1}] \
                   [expr {$cx2 + 0.1}] [expr {$cy2 + 0.1}]]
        # keep only the pad's own column (the probe region may clip a gate bar)
        lassign $m mx1 my1 mx2 my2
        dict set g $side [list $mx1 [expr {max($my1, $cy1 - 0.1)}] $mx2 [expr {min($my2, $cy2 + 0.1)}]]
    }
    foreach side {gt gb} yr [list [list 0.001 1000] [list -1000 -0.001]] {
        lassign [ll::probe $cell $top polycont -1000 [lindex $yr 0] 1000 [lindex $yr 1]] px1 py1 px2 py2
        # the bar's met1 encloses its contacts by less than 0.08 um
        dict set g $side [ll::probe $cell $top metal1 [expr {$px1 - 0.08}] [expr {$py1 - 0.08}] \
                              [expr {$px2 + 0.08}] [expr {$py2 + 0.08}]]
    }
    set ring {}
    foreach t {nsubdiffcont psubdiffcont} {
        set ring [ll::probe $cell $top $t -1000 -1000 1000 1000]
        if {$ring ne {}} { set rt $t; break }
    }
    dict set g ring $ring
    # ring width: the contact strip on the right-hand side at mid height
    lassign $ring rx1 ry1 rx2 ry2
    set rs [ll::probe $cell $top $rt [expr {$rx2 - 1.0}] -0.01 $rx2 0.01]
    dict set g ringw [ll::snap [expr {[lindex $rs 2] - [lindex $rs 0]}]]
    return $g
}

# Shift a cell-coordinate box by an instance origin into top-cell coordinates.
proc ll::at {inst box} {
    lassign [ll::inst_origin $inst] ox oy
    lassign $box x1 y1 x2 y2
    return [list [ll::snap [expr {$x1 + $ox}]] [ll::snap [expr {$y1 + $oy}]] \
                 [ll::snap [expr {$x2 + $ox}]] [ll::snap [expr {$y2 + $oy}]]]
}

proc ll::cx {box} { return [ll::snap [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}]] }
proc ll::cy {box} { return [ll::snap [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}]] }

# ---------------------------------------------------------------- pins and marks
# A pin: metal painted in the top cell itself, a label on it, and the port's
# class and use (the form "port NAME use ..." does nothing in Magic 8.3).
proc ll::pin {name layer x1 y1 x2 y2 index class use} {
    set bb [ll::rect $layer $x1 $y1 $x2 $y2]
    box values {*}$bb
    label $name center $layer
    findlabel $name
    port make $index
    port class $class
    port use $use
    select clear
    ll::mark pin $name $layer {*}$bb
    return $bb
}

# Record a line of the marks file (coordinates in microns, top cell).
proc ll::mark {kind name layer x1 y1 x2 y2} {
    variable marks
    lappend marks [format "%s %s %s %s %s %s %s" $kind $name $layer \
        [ll::snap $x1] [ll::snap $y1] [ll::snap $x2] [ll::snap $y2]]
}

proc ll::write_marks {file} {
    variable marks
    set fh [open $file w]
    foreach m $marks { puts $fh $m }
    close $fh
}

# ---------------------------------------------------------------- output
# Save TOP and every cell below it into OUTDIR, skipping cells that live in the
# kit (a bare "writeall force" would rewrite those in $PDK_ROOT), then write GDS.
proc ll::save_all {top outdir} {
    set kit [file normalize $::env(PDK_ROOT)]
    set cells [list $top]
    foreach c [cellname list children $top] {
        set fp [cellname list filepath $c]
        if {$fp ne "default" && $fp ne "" && \
                [string first $kit [file normalize $fp]] == 0} { continue }
        lappend cells $c
    }
    set here [pwd]
    cd $outdir
    foreach c $cells { cellname filepath $c $outdir }
    writeall force {*}$cells
    gds write [file join $outdir $top.gds]
    cd $here
    return $cells
}
