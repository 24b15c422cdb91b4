# OPHLO core pair layout

source [file join [file dirname [info script]] common.tcl]
load ophlo_core -silent
puts "ophlo layout: drawing ophlo_core"

# Units of two fingers around one drain
# The sequence ABBABAAB is its own common centroid, and reversed it swaps A and B, so
# turning the block by 180 degrees maps TP's wiring onto TN's.
set sequence [string repeat ABBABAAB 6]
set units [string length $sequence]
set w 2.0
set l 0.13
set p $finger_pitch
set unit_a [mos_cell sg13_lv_nmos $w $l 2 1 0]
set unit_b [mos_cell sg13_lv_nmos $w $l 2 0 1]
set dummy [mos_cell sg13_lv_nmos $w $l 1 1 1]

# Column k is the diffusion contact k finger pitches from the left dummy's outer one
set last_column [expr {2 * $units + 2}]
set right [expr {$last_column * $p}]
set half_w [expr {$w / 2.0}]

# Wiring heights above the diffusion centre line
set stripe_end 0.97
set bar_low 1.14
set bar_high 1.60
set bus_gap 2.4
set bus_width 2.0
set bus_far [expr {$bus_gap + $bus_width}]
set tail_half 1.9
set pad_half 0.13

# Place the dummies at both ends
place_mos $dummy 1 1 [expr {0.5 * $p}] 0
place_mos $dummy 1 1 [expr {($last_column - 0.5) * $p}] 0

# Place the pair units
for {set u 0} {$u < $units} {incr u} {
    set x [expr {(2 * $u + 2) * $p}]
    if {[string index $sequence $u] eq "A"} {
        place_mos $unit_a 1 0 $x 0
    } else {
        place_mos $unit_b 0 1 $x 0
    }
}

# Find the bar ends over each device's gate pads and the other's drains
set top_ends {}
set bottom_ends {}
for {set u 0} {$u < $units} {incr u} {
    set drain [expr {(2 * $u + 2) * $p}]
    set gate_left [expr {(2 * $u + 1.5) * $p - $pad_half}]
    set gate_right [expr {(2 * $u + 2.5) * $p + $pad_half}]
    if {[string index $sequence $u] eq "A"} {
        lappend top_ends $gate_left $gate_right
        lappend bottom_ends [expr {$drain - 0.15}] [expr {$drain + 0.15}]
    } else {
        lappend bottom_ends $gate_left $gate_right
        lappend top_ends [expr {$drain - 0.15}] [expr {$drain + 0.15}]
    }
}
set top_ends [lsort -real $top_ends]
set bottom_ends [lsort -real $bottom_ends]

# Bar A's gates on top and B's gates below
rect m1 [lindex $top_ends 0] $bar_low [lindex $top_ends end] $bar_high
rect m1 [lindex $bottom_ends 0] -$bar_high [lindex $bottom_ends end] -$bar_low

# Draw the TN, TAIL and TP buses on Metal3
rect m3 0 $bus_gap $right $bus_far
rect m3 0 -$tail_half $right $tail_half
rect m3 0 -$bus_far $right -$bus_gap

# Cross-couple the drains
# A's drain (TP) runs down to B's gates and to the TP bus; B's drain (TN) runs up.
set via_bar [expr {($bar_low + $bar_high) / 2.0}]
set via_bus [expr {$bus_gap + $bus_width / 2.0}]
for {set u 0} {$u < $units} {incr u} {
    set x [expr {(2 * $u + 2) * $p}]
    if {[string index $sequence $u] eq "A"} {
        rect m2 [expr {$x - 0.1}] -$bus_far [expr {$x + 0.1}] -$stripe_end
        via 1 $x -$via_bar
        via 2 $x -$via_bus
    } else {
        rect m2 [expr {$x - 0.1}] $stripe_end [expr {$x + 0.1}] $bus_far
        via 1 $x $via_bar
        via 2 $x $via_bus
    }
}

# Tie the source columns and the dummies' outer columns to TAIL
set tail_columns [list 0 $last_column]
for {set k 1} {$k < $last_column} {incr k 2} {lappend tail_columns $k}
foreach k $tail_columns {
    set x [expr {$k * $p}]
    via 2 $x -0.45
    via 2 $x 0.45
}

# Surround the block with a substrate tie ring
set ring_x 1.6
set ring_y [expr {$bus_far + 1.0}]
tie_ring ptap -$ring_x -$ring_y [expr {$right + $ring_x}] $ring_y 0.6

# Tie each dummy's gate to its outer column on TAIL
set pad_high [expr {$bar_low + 0.16}]
foreach {column gate} [list 0 0.5 $last_column [expr {$last_column - 0.5}]] {
    set x0 [expr {$column * $p}]
    set x1 [expr {$gate * $p}]
    set left [expr {min($x0, $x1) - 0.15}]
    set right_end [expr {max($x0, $x1) + 0.15}]
    rect m1 $left $bar_low $right_end $pad_high
    rect m1 $left -$pad_high $right_end -$bar_low
    rect m1 [expr {$x0 - 0.15}] -$pad_high [expr {$x0 + 0.15}] $pad_high
}

# Label the ports
pin TP m3 1 0 -$bus_far $right -$bus_gap
pin TN m3 2 0 $bus_gap $right $bus_far
pin TAIL m3 3 0 -$tail_half $right $tail_half
pin VSS m1 4 -$ring_x [expr {-$ring_y - 0.3}] [expr {$right + $ring_x}] [expr {-$ring_y + 0.3}]

finish ophlo_core
quit -noprompt
