# Plant faults in a COPY of a layout (dovetail.flow.plant drives it; tests/test_signoff.py uses it).
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/magic_fault.tcl
#
# Environment: FLOW_CELL (top cell), FLOW_LAYOUT_DIR (the copy: FLOW_CELL.mag and its own cells),
# FLOW_PDK (the kit root: cells whose file lies under it are never written), FLOW_OPS: a Tcl list of
# operations, coordinates in microns in the top cell:
#   {erase LAYER x1 y1 x2 y2}          erase LAYER's paint of the top cell in the box
#   {paint LAYER x1 y1 x2 y2}          paint LAYER in the box
#   {relabel NAME LAYER x1 y1 x2 y2}   move the label (port) NAME to the box, same port index/class/use
#   {pair LAYER GAP W H MARGIN}        two W x H rectangles of LAYER, GAP apart in x, placed MARGIN to the
#                                      right of the top cell's bounding box (a free area); prints
#                                      "FLOW: pair x1 y1 x2 y2 x3 y3 x4 y4" (microns)
#   {scale INST KEY FACTOR GRID}       re-run the instance's device generator with parameter KEY
#                                      multiplied by FACTOR, rounded away from the old value to GRID um
# Then only the top cell and the cells it uses that do not lie in the kit are saved, and FLOW_CELL.gds
# is written again.  Prints "FLOW: scaled INST KEY OLD NEW" per scale, "FLOW: done" at the end.
proc flow_box {x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um }

proc flow_op {cell op} {
    set kind [lindex $op 0]
    switch -- $kind {
        erase - paint {
            lassign $op kind layer x1 y1 x2 y2
            flow_box $x1 $y1 $x2 $y2
            $kind $layer
        }
        pair {
            lassign $op kind layer gap w h margin
            select top cell
            set was [units]
            units microns
            set bb [box values]
            units {*}$was
            set x1 [expr {round(([lindex $bb 2] + $margin) / 0.005) * 0.005}]
            set y1 [expr {round([lindex $bb 1] / 0.005) * 0.005}]
            set x2 [expr {$x1 + $w}]
            set x3 [expr {$x2 + $gap}]
            set x4 [expr {$x3 + $w}]
            set y2 [expr {$y1 + $h}]
            flow_box $x1 $y1 $x2 $y2
            paint $layer
            flow_box $x3 $y1 $x4 $y2
            paint $layer
            puts [format "FLOW: pair %.3f %.3f %.3f %.3f %.3f %.3f %.3f %.3f" $x1 $y1 $x2 $y2 $x3 $y1 $x4 $y2]
        }
        relabel {
            lassign $op kind name layer x1 y1 x2 y2
            box 0 0 0 0
            findlabel $name
            select clear
            select area labels
            set idx [port index]
            set cls [port class]
            set use [port use]
            if {$idx eq "" || $idx < 0} { error "label $name is not a port" }
            delete
            select clear
            flow_box $x1 $y1 $x2 $y2
            label $name c $layer
            port make $idx
            port class $cls
            port use $use
        }
        scale {
            lassign $op kind inst key factor grid
            set def [instance list celldef $inst]
            if {$def eq ""} { error "no instance $inst in $cell" }
            set gencell [cellname list property $def gencell]
            set library [cellname list property $def library]
            set params [cellname list property $def parameters]
            if {$gencell eq "" || ![dict exists $params $key]} { error "$inst ($def) is not a generated device with $key" }
            set old [dict get $params $key]
            set raw [expr {$old * $factor / $grid}]
            set n [expr {$factor >= 1 ? ceil($raw - 1e-9) : floor($raw + 1e-9)}]
            set new [format %.4f [expr {$n * $grid}]]
            set new [expr {$new + 0}]
            magic::gencell ${library}::${gencell} $inst $key $new
            set def2 [instance list celldef $inst]
            set got [dict get [cellname list property $def2 parameters] $key]
            puts "FLOW: scaled $inst $key $old $got"
        }
        default { error "unknown fault operation $kind" }
    }
}

# the cell and, recursively, every cell under it whose file does not lie in the kit
proc flow_own {cell pdk} {
    set out [list $cell]
    foreach c [cellname list children $cell] {
        set fp [cellname list filepath $c]
        if {$fp ne "" && $fp ne "default" && [string first $pdk [file normalize $fp]] == 0} { continue }
        if {$fp ne "" && $fp ne "default"} {
            # Magic gives the folder, or the file path without .mag
            set dir [file normalize $fp]
            if {[file tail $dir] eq $c || [file tail $dir] eq "$c.mag"} { set dir [file dirname $dir] }
            if {$dir ne [file normalize [pwd]]} {
                error "cell $c was read from $fp, outside the copy [pwd]: not saved"
            }
        }
        foreach d [flow_own $c $pdk] { if {[lsearch -exact $out $d] < 0} { lappend out $d } }
    }
    return $out
}

proc flow_main {} {
    global env
    set cell $env(FLOW_CELL)
    set pdk [file normalize $env(FLOW_PDK)]
    cd $env(FLOW_LAYOUT_DIR)
    if {![file exists $cell.mag]} { error "no $cell.mag in $env(FLOW_LAYOUT_DIR)" }
    load $cell -silent
    select top cell
    expand
    foreach op $env(FLOW_OPS) {
        load $cell
        select clear
        flow_op $cell $op
    }
    load $cell
    set save [flow_own $cell $pdk]
    eval writeall force $save
    gds write $cell.gds
}
if {[catch flow_main err]} {
    puts "FLOW: error [string map {"\n" " "} $err]"
} else {
    puts "FLOW: done"
}
quit -noprompt
