# OPHLO macro layout

source [file join [file dirname [info script]] common.tcl]

# Read the drawn blocks as they are
# Read-only cells keep every layer of their GDS, so the implants that the block scripts add
# after Magic wrote them stay in place.
gds readonly true
gds rescale false
foreach block {ophlo_fvf ophlo_core ophlo_bank ophlo_tail ophlo_buf} {
    gds read $block.gds
}
load ophlo_macro -silent
puts "ophlo layout: drawing ophlo_macro"

# Place a block with its origin at x y, turned by orient
# orient is Magic's: 0, 90, 180, 270 turn clockwise; h mirrors x.
proc place_block {cell name orient x y} {
    global placed
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [snap $x] [snap $y]
    identify $name
    dict set placed $name [list $orient $x $y]
}

# A block's own point in the macro
proc point {name x y} {
    global placed
    lassign [dict get $placed $name] orient ox oy
    switch -- $orient {
        0 {set p [list $x $y]}
        90 {set p [list $y [expr {-$x}]]}
        180 {set p [list [expr {-$x}] [expr {-$y}]]}
        270 {set p [list [expr {-$y}] $x]}
        h {set p [list [expr {-$x}] $y]}
        v {set p [list $x [expr {-$y}]]}
    }
    return [list [expr {[lindex $p 0] + $ox}] [expr {[lindex $p 1] + $oy}]]
}

# A block's own rectangle in the macro, as x1 y1 x2 y2
proc area {name x1 y1 x2 y2} {
    lassign [point $name $x1 $y1] ax ay
    lassign [point $name $x2 $y2] bx by
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] \
        [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

# Paint a rectangle given as one list
proc fill {layer box} {
    rect $layer {*}$box
}

# Stack vias over a rectangle from metal bottom up to metal top
# Magic cuts each via area into as many cuts as its rules allow.
proc stack {x1 y1 x2 y2 bottom top} {
    for {set level $bottom} {$level < $top} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}
