# OPHLO macro layout

source [file join [file dirname [info script]] common.tcl]

# Read the drawn blocks as they are
# Read-only cells keep every layer of their GDS, so the implants that the block scripts add
# after Magic wrote them stay in place.
gds readonly true
gds rescale false
foreach block {ophlo_fvf ophlo_core ophlo_bank ophlo_fine ophlo_tail ophlo_buf} {
    gds read $block.gds
}
load ophlo_macro -silent
puts "ophlo layout: drawing ophlo_macro"

# Place a block with its origin at x y, turned by orient
# orient is Magic's: 0, 90, 180, 270 turn clockwise; h mirrors x, v mirrors y.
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

# Horizontal and vertical straps by their centre lines
proc hline {layer x1 x2 y w} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $w / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $w / 2.0}]
}
proc vline {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $w / 2.0}] [expr {max($y1, $y2)}]
}

# Stack vias on a square of side s centred at x y
proc square {x y s bottom top} {
    set h [expr {$s / 2.0}]
    stack [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] $bottom $top
}

# Label a net on metal without making it a port
proc name_net {name layer box} {
    set_box {*}$box
    label $name c $layer
}

# Macro outline, supply rings and the blocks' places
# The rings run on Metal5 round the edge, VSS outside; signal straps cross them lower down.
# The fine bank lies upside down over the coarse bank's right end, TP bus downwards, so TP
# joins without a crossing and only TN crosses the coil's TP strap. Its switch plates stay
# clear of the coarse bank's bit lines below.
set width 552.0
set height 236.0
set vss_ring {0 4}
set vdd_ring {6 10}

place_block ophlo_fvf xfvf 0 32 24
place_block ophlo_bank xbank 0 72.5 114.5
place_block ophlo_fine xfine v 302.9 213.0
place_block ophlo_core xcore 180 483.91 133.6
place_block ophlo_tail xtail 180 490 103.5
place_block ophlo_buf xbuf 90 492 154.7

# Buffer pins in its own coordinates (its inputs on the bottom edge, CLK on the top edge, and
# EN, VDD and VSS on Metal3 lines from its left edge)
set buf_tp 16.6
set buf_tn 21.0
set buf_nb 19.49
set buf_clk 19.31
set buf_lines {VSS 15.85 EN 16.5 VDD 21.55}

puts "ophlo layout: supply rings"

# Draw the VSS and VDD rings
foreach band [list $vss_ring $vdd_ring] {
    lassign $band a b
    rect m5 $a $a [expr {$width - $a}] $b
    rect m5 $a [expr {$height - $b}] [expr {$width - $a}] [expr {$height - $a}]
    rect m5 $a $a $b [expr {$height - $a}]
    rect m5 [expr {$width - $b}] $a [expr {$width - $a}] [expr {$height - $a}]
}

puts "ophlo layout: regulator"

# Bring VREF in from the left edge
hline m3 0 33 52.4 0.5

# Tie XD to XG beside the regulator
hline m3 28.4 33 35.05 0.5
hline m3 28.4 33 64.925 0.55
vline m4 29 35.05 64.925 0.8
square 29 35.05 0.5 3 4
square 29 64.925 0.5 3 4

# Take EN and NB down to the bottom channel
hline m3 25.4 33 38.25 0.5
square 26 38.25 0.5 3 4
vline m4 26 17.5 38.25 0.6
square 26 17.5 0.6 3 4
hline m3 22.4 33 32.65 0.5
square 23 32.65 0.5 3 4
vline m4 23 19.5 32.65 0.6
square 23 19.5 0.6 3 4

# Strap VDD to its ring
hline m3 7 33 63.3 1.6
square 8 63.3 1.4 3 5

# Strap VSS from the ring's bottom side down to the VSS ring
vline m1 51 22.4 24.8 1.0
square 51 22.9 0.8 1 2
vline m2 51 1.5 23.3 1.0
square 51 2 1.4 2 5

puts "ophlo layout: centre tap"

# Star VCT from the pass: a Metal3 stub to the left channel, up round the bank to its drivers
hline m3 16 33.6 59.55 2.0
square 17 59.55 1.4 3 4
vline m4 17 59.55 170.5 2.0
hline m4 16 48 170 1.0
vline m4 47 145.2 170.5 1.0
vline m1 47 143.1 146.2 1.0
square 47 145.7 0.8 1 4

# Star VCT on to CT: TopMetal1 along the channel under the bank, TopMetal2 at the pin
stack 32.2 57.4 34.4 61.7 4 5
stack 32.3 57.7 34.1 61.4 5 6
rect m6 24 57.2 34.6 61.9
rect m6 24 57.2 29 106
rect m6 24 101 538 106
rect m6 532 101 538 136.1
rect m7 532 131.1 $width 136.1
stack 532.5 131.6 537.5 135.6 6 7
name_net VCT m6 {100 101 102 106}

puts "ophlo layout: bank"

# Drop each TRIM line on Metal2 below the bank, then run it to the left edge
for {set bit 0} {$bit < 4} {incr bit} {
    lassign [point xbank [expr {-13.0 + $bit}] [expr {2.95 + 7 * $bit}]] x y
    set y_run [expr {109.3 - 0.9 * $bit}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    square $x $y 0.4 2 3
    vline m2 $x [expr {$y_run - 0.2}] [expr {$y + 0.25}] 0.4
    square $x $y_run 0.4 2 3
    hline m3 0 [expr {$x + 0.2}] $y_run 0.4
}

# Strap the bank's VSS rail to the VSS ring
hline m1 36 40.5 114.6 1.0
square 37 114.6 0.8 1 2
hline m2 1.5 37.4 114.6 1.0
square 2 114.6 1.4 2 5

puts "ophlo layout: tank straps"

# Join the core's TP bus up to TopMetal1 and onto the bank's TopMetal2 bus
lassign [area xcore 0 -4.4 49.98 -2.4] tp_x1 tp_y1 tp_x2 tp_y2
lassign [area xcore 0 2.4 49.98 4.4] tn_x1 tn_y1 tn_x2 tn_y2
set pad_x1 [expr {$tp_x1 + 0.5}]
set pad_x2 [expr {$tp_x2 - 0.5}]
stack $pad_x1 [expr {$tp_y1 + 0.2}] $pad_x2 [expr {$tp_y2 - 0.2}] 3 6
rect m6 $tp_x1 [expr {$tp_y1 - 0.3}] $tp_x2 151.3
rect m6 423.7 140.8 $tp_x1 151.3
rect m7 425.2 136.1 485.9 152.4
stack $pad_x1 142.0 $pad_x2 150.7 6 7

# Join the TN bus the same way, its Metal4 cut where the TAIL straps pass
# The TAIL straps cross the TN bus on Metal4 at two places along the core.
set tail_straps {441 471}
set cuts [list $pad_x1]
foreach x $tail_straps {lappend cuts [expr {$x - 2.0}] [expr {$x + 2.0}]}
lappend cuts $pad_x2
foreach {a b} $cuts {
    stack $a [expr {$tn_y1 + 0.2}] $b [expr {$tn_y2 - 0.2}] 3 5
}
rect m5 $pad_x1 [expr {$tn_y1 + 0.2}] $pad_x2 [expr {$tn_y2 - 0.2}]
stack $pad_x1 [expr {$tn_y1 + 0.2}] $pad_x2 [expr {$tn_y2 - 0.2}] 5 6
rect m6 $tn_x1 115.6 $tn_x2 [expr {$tn_y2 + 0.3}]
rect m6 423.7 115.6 $tn_x1 126.1
rect m7 425.2 114.2 485.9 131.1
stack $pad_x1 116.2 $pad_x2 130.5 6 7

# Carry TP and TN to the coil's pins on the right edge
rect m7 485.9 141.1 $width 152.4
rect m7 485.9 114.2 $width 126.1

puts "ophlo layout: fine bank"

# Join the fine bank's TP bus to the TP strap over the core
# The join covers the strap alone. Further left the two TP buses stay 6.1 um apart, over the
# 5 um that long wide TopMetal2 lines need.
lassign [area xfine 175.1 48.0 181.1 54.5] - fine_tp_y1 fine_tp_x2 -
rect m7 426.0 152.0 $fine_tp_x2 [expr {$fine_tp_y1 + 0.5}]

# Take TN from its landing down beside the core, under the TP strap, onto the core's TN pad
# The riser stays on TopMetal1 where it passes under TopMetal2's TP strap, 1.7 um clear of
# the TP landings on its left.
lassign [area xfine 175.1 11.6 181.1 41.1] fine_tn_x1 fine_tn_y1 - fine_tn_y2
set riser_x1 [expr {$fine_tp_x2 + 1.7}]
set riser_x2 [expr {$riser_x1 + 5.0}]
rect m6 $tn_x2 115.6 $riser_x2 [expr {$tn_y2 + 0.3}]
rect m6 $riser_x1 115.6 $riser_x2 $fine_tn_y2
rect m6 $fine_tn_x1 $fine_tn_y1 $riser_x2 $fine_tn_y2

# Branch VCT from the top of the star's riser to the fine bank's drivers
lassign [area xfine -33.5 35.55 -32.9 35.95] vct_x1 vct_y1 vct_x2 vct_y2
set vct_y [expr {($vct_y1 + $vct_y2) / 2.0}]
rect m2 [expr {$vct_x1 - 2.6}] $vct_y1 $vct_x2 $vct_y2
square [expr {$vct_x1 - 2.0}] $vct_y 0.4 2 4
vline m4 17 170 [expr {$vct_y + 0.5}] 2.0
hline m4 16 [expr {$vct_x1 - 1.6}] $vct_y 1.0

# Strap the fine bank's VSS up to the VSS ring
lassign [area xfine -33.5 -0.1 -32.9 0.3] vss_x1 vss_y1 vss_x2 vss_y2
set x [expr {$vss_x1 - 2.0}]
rect m2 [expr {$vss_x1 - 2.6}] $vss_y1 $vss_x2 $vss_y2
vline m2 $x $vss_y1 [expr {$height - 0.5}] 1.0
square $x [expr {$height - 2.0}] 1.4 2 5

# Raise each FTRIM stub above the bank, then run it to the left edge
# Each bit runs 0.9 um above the bit on its left, so no line crosses another bit's stub.
for {set bit 0} {$bit < 5} {incr bit} {
    lassign [point xfine [expr {-5.85 + $bit}] -11.5] x y_edge
    set y_run [expr {$y_edge + 1.1 + 0.9 * $bit}]
    vline m2 $x [expr {$y_edge - 0.2}] [expr {$y_run + 0.2}] 0.3
    square $x $y_run 0.4 2 3
    hline m3 0 [expr {$x + 0.2}] $y_run 0.4
    dict set ftrim_y $bit $y_run
}

puts "ophlo layout: tail"

# Strap the tail's TAIL bus up to the core's
foreach x $tail_straps {
    vline m4 $x 103.5 133.6 2.0
    square $x 103.5 1.6 3 4
    square $x 133.6 1.6 3 4
}
name_net TAIL m4 [list 440 110 442 112]

# Fan the tail's lines out at its left end: NB, IBIAS, EN and VDD
foreach {net local x bottom} {NB 3.6 409.8 19.5 IBIAS 4.6 407.8 15.5 EN 8.6 405.8 17.5} {
    set y [expr {103.5 - $local}]
    hline m3 [expr {$x - 0.3}] 414.5 $y 0.5
    square $x $y 0.5 3 4
    vline m4 $x $bottom $y 0.6
    square $x $bottom 0.6 3 4
}
set y [expr {103.5 - 6.6}]
hline m3 403.5 414.5 $y 0.5
square 403.8 $y 0.5 3 4
vline m4 403.8 8 $y 0.8
square 403.8 8 0.8 4 5

# Bottom channel: EN and NB to the regulator, IBIAS to its pin
hline m3 25.7 406.1 17.5 0.6
hline m3 22.7 410.1 19.5 0.6
hline m3 299.7 408.1 15.5 0.6
name_net NB m3 {100 19.2 102 19.8}

# Strap the tail's VSS ring down to the VSS ring, and the core's to the tail's
vline m1 450 80 82.8 1.0
square 450 80.5 0.8 1 2
vline m2 450 1.5 80.9 1.0
square 450 2 1.4 2 5
vline m1 456 107.2 128.5 1.0

puts "ophlo layout: buffer"

# Buffer pins in the macro
lassign [point xbuf $buf_tp 0] - buf_tp_y
lassign [point xbuf $buf_tn 0] - buf_tn_y
lassign [point xbuf $buf_nb 0] buf_x buf_nb_y
lassign [point xbuf $buf_clk 0] - buf_clk_y
lassign [area xbuf 0 0 37.63 30.23] - - buf_right buf_top

# Strap its inputs to the core's buses
# TP joins the core's TP pad on Metal4; TN drops onto the TN pad beside the core.
rect m4 482 [expr {$buf_tp_y - 0.5}] [expr {$buf_x + 0.6}] [expr {$buf_tp_y + 0.5}]
rect m4 482 [expr {$tn_y1 + 0.2}] [expr {$buf_x + 0.6}] [expr {$buf_tn_y + 0.5}]

# Take NB beside the core and down to the tail's NB line, over its TAIL bus on Metal4
rect m4 487.5 [expr {$buf_nb_y - 0.3}] [expr {$buf_x + 0.6}] [expr {$buf_nb_y + 0.3}]
square 488 $buf_nb_y 0.6 3 4
vline m3 488 108.5 $buf_nb_y 0.6
square 488 108.5 0.6 3 4
vline m4 488 99.9 108.5 0.6
square 488 99.9 0.5 3 4

# Carry CLK to the right edge
hline m4 [expr {$buf_right - 0.7}] $width $buf_clk_y 1.0

# Bring EN from the buffer's top round its right side to the tail's EN line
foreach {net x} $buf_lines {
    dict set line_x $net [lindex [point xbuf 0 $x] 0]
}
set en_x [dict get $line_x EN]
vline m3 $en_x [expr {$buf_top - 0.2}] 157.75 0.3
rect m3 [expr {$en_x - 0.25}] 157.25 [expr {$en_x + 0.25}] 157.75
square $en_x 157.5 0.4 3 4
hline m4 [expr {$en_x - 0.25}] 529.3 157.5 0.5
square 529 157.5 0.5 3 4
vline m3 529 94.65 157.75 0.6
hline m3 489.7 529.3 94.9 0.5

# Take the buffer's VSS and VDD lines up to their rings
set x [dict get $line_x VSS]
vline m3 $x [expr {$buf_top - 0.2}] [expr {$height - 0.5}] 0.3
rect m3 [expr {$x - 0.5}] [expr {$height - 3.5}] [expr {$x + 0.5}] [expr {$height - 0.5}]
stack [expr {$x - 0.5}] [expr {$height - 3.5}] [expr {$x + 0.5}] [expr {$height - 0.5}] 3 5
set x [dict get $line_x VDD]
vline m3 $x [expr {$buf_top - 0.2}] [expr {$height - 6.5}] 0.6
stack [expr {$x - 0.5}] [expr {$height - 9.5}] [expr {$x + 0.5}] [expr {$height - 6.5}] 3 5

puts "ophlo layout: pins"

# Bottom edge: EN, IBIAS and VDD on Metal4 under the rings
vline m4 250 0 17.5 1.0
square 250 17.5 0.6 3 4
vline m4 300 0 15.5 1.0
square 300 15.5 0.6 3 4
vline m4 350 0 8 1.0
square 350 8 0.9 4 5

# Label the ports and the inner nets the schematic names
pin VDD m4 1 349.5 0 350.5 1
pin VSS m5 2 100 0 104 4
pin EN m4 3 249.5 0 250.5 1
pin VREF m3 4 0 52.15 1 52.65
pin IBIAS m4 5 299.5 0 300.5 1
for {set bit 0} {$bit < 4} {incr bit} {
    set y_run [expr {109.3 - 0.9 * $bit}]
    pin TRIM$bit m3 [expr {6 + $bit}] 0 [expr {$y_run - 0.2}] 1 [expr {$y_run + 0.2}]
}
for {set bit 0} {$bit < 5} {incr bit} {
    set y_run [dict get $ftrim_y $bit]
    pin FTRIM$bit m3 [expr {10 + $bit}] 0 [expr {$y_run - 0.2}] 1 [expr {$y_run + 0.2}]
}
pin CLK m4 15 [expr {$width - 1}] [expr {$buf_clk_y - 0.5}] $width [expr {$buf_clk_y + 0.5}]
pin TP m7 16 [expr {$width - 5}] 141.1 $width 152.4
pin TN m7 17 [expr {$width - 5}] 114.2 $width 126.1
pin CT m7 18 [expr {$width - 5}] 131.1 $width 136.1
name_net XD m4 {28.6 45 29.4 46}

# Write the GDS and the LEF abstract
select top cell
puts "ophlo layout: ophlo_macro is [box width] x [box height] um"
gds write ophlo_macro.gds
puts "ophlo layout: wrote ophlo_macro.gds"
lef write ophlo_macro.lef -hide
puts "ophlo layout: wrote ophlo_macro.lef"
quit -noprompt
