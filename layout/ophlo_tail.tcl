# OPHLO tail mirror layout

source [file join [file dirname [info script]] common.tcl]
load ophlo_tail -silent
puts "ophlo layout: drawing ophlo_tail"

# Mirror row of 4 um by 1 um fingers
set w 4.0
set l 1.0
set p [expr {2 * [dict get $ruleset gate_to_diffcont] + $l}]
set unit [mos_cell sg13_lv_nmos $w $l 2 1 0]
set single [mos_cell sg13_lv_nmos $w $l 1 1 0]
set half_units 12
set half_w [expr {$w / 2.0}]
set bar_low [expr {$half_w + 0.14}]
set bar_high [expr {$half_w + 0.6}]
set pad_half 0.13

# Columns: left dummy, 12 units, the diode alone, 12 units, right dummy
# The diode sits in its own diffusion between the halves because its drain is IBIAS, not VSS.
set left_drains {}
set right_drains {}
set source_columns {0 1 27}
for {set u 0} {$u < $half_units} {incr u} {
    lappend left_drains [expr {2 * $u + 2}]
    lappend source_columns [expr {2 * $u + 3}]
    lappend right_drains [expr {31 + 2 * $u}]
    lappend source_columns [expr {30 + 2 * $u}]
}
lappend source_columns 54 55
set diode_source 27
set diode_drain 28
set last_column 55
set right [expr {$last_column * $p}]

# Place the dummies, the diode and the mirror units
place_mos $single 1 0 [expr {0.5 * $p}] 0
place_mos $single 1 0 [expr {($last_column - 0.5) * $p}] 0
place_mos $single 1 0 [expr {($diode_source + 0.5) * $p}] 0
foreach k [concat $left_drains $right_drains] {
    place_mos $unit 1 0 [expr {$k * $p}] 0
}

# Bar the mirror gates into NB on each side of the diode
set nb_left_end [expr {1.5 * $p - $pad_half}]
set nb_left_far [expr {24.5 * $p + $pad_half}]
set nb_right_end [expr {30.5 * $p - $pad_half}]
set nb_right_far [expr {53.5 * $p + $pad_half}]
rect m1 $nb_left_end $bar_low $nb_left_far $bar_high
rect m1 $nb_right_end $bar_low $nb_right_far $bar_high

# Tie the dummies' gates to their outer columns on VSS
foreach {column gate} [list 0 0.5 $last_column [expr {$last_column - 0.5}]] {
    set x0 [expr {$column * $p}]
    set x1 [expr {$gate * $p}]
    rect m1 [expr {min($x0, $x1) - 0.15}] $bar_low [expr {max($x0, $x1) + 0.15}] [expr {$bar_low + 0.16}]
    rect m1 [expr {$x0 - 0.15}] 0 [expr {$x0 + 0.15}] [expr {$bar_low + 0.16}]
}

# Run the sources down to a VSS plate on the ring
set ring_x 2.0
set ring_low -4.0
set ring_high 21.0
foreach k $source_columns {
    set x [expr {$k * $p}]
    rect m1 [expr {$x - 0.15}] [expr {-$half_w - 0.2}] [expr {$x + 0.15}] [expr {-$half_w + 0.1}]
}
rect m1 -$ring_x $ring_low [expr {$right + $ring_x}] [expr {-$bar_low}]

# Gather the mirror drains on the TAIL bus
set tail_half 1.6
rect m3 0 -$tail_half $right $tail_half
foreach k [concat $left_drains $right_drains] {
    set x [expr {$k * $p}]
    foreach y {-1.0 0.0 1.0} {via 2 $x $y}
}

# Bias tracks on Metal3 between the rows
set tracks [dict create NB 3.6 IBIAS 4.6 VSS 5.6 VDD 6.6 ENB 7.6 EN 8.6]
foreach {net y} $tracks {
    rect m3 0 [expr {$y - 0.25}] $right [expr {$y + 0.25}]
}
rect m3 -$ring_x [expr {[dict get $tracks VSS] - 0.25}] 0 [expr {[dict get $tracks VSS] + 0.25}]
via 1 -$ring_x [dict get $tracks VSS]
via 2 -$ring_x [dict get $tracks VSS]
landing m2 -$ring_x [dict get $tracks VSS]

# Lift NB from both bars to its track
set nb_y [dict get $tracks NB]
foreach k {13 42} {
    set x [expr {$k * $p}]
    via 1 $x [expr {($bar_low + $bar_high) / 2.0}]
    rect m2 [expr {$x - 0.1}] [expr {$bar_low + 0.1}] [expr {$x + 0.1}] $nb_y
    via 2 $x $nb_y
}

# Connect the diode's gate to its drain and to IBIAS
set gate_x [expr {($diode_source + 0.5) * $p}]
set drain_x [expr {$diode_drain * $p}]
set ibias_y [dict get $tracks IBIAS]
rect m1 [expr {$gate_x - $pad_half}] $bar_low [expr {$gate_x + $pad_half}] [expr {$bar_high + 0.4}]
via 1 $gate_x [expr {$bar_high + 0.2}]
rect m2 [expr {$gate_x - 0.1}] [expr {$bar_high + 0.1}] [expr {$drain_x + 0.1}] [expr {$bar_high + 0.3}]
rect m2 [expr {$drain_x - 0.1}] [expr {$half_w - 0.1}] [expr {$drain_x + 0.1}] $ibias_y
via 2 $drain_x $ibias_y

# Switch and inverter row above the tracks
# Each is one finger, drain on the left, with its diffusion's bottom on one line.
set row 10.0
proc small {device w x drain source gate} {
    global row tracks
    set cell [mos_cell $device $w 0.13 1 1 0]
    place_mos $cell 1 0 $x [expr {$row + $w / 2.0}]
    set top [expr {$row + $w}]
    foreach {column net} [list [expr {$x - 0.255}] $drain [expr {$x + 0.255}] $source] {
        set y [dict get $tracks $net]
        rect m2 [expr {$column - 0.1}] [expr {$y - 0.1}] [expr {$column + 0.1}] [expr {$row + 0.1}]
        via 2 $column $y
    }
    set y [dict get $tracks $gate]
    set stack [expr {$top + 0.55}]
    rect m1 [expr {$x - 0.13}] [expr {$top + 0.14}] [expr {$x + 0.13}] [expr {$top + 0.75}]
    via 1 $x $stack
    via 2 $x $stack
    via 3 $x $stack
    landing m2 $x $stack
    landing m3 $x $stack
    rect m4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] $stack
    via 3 $x $y
}

# Invert EN into ENB
small sg13_lv_nmos 0.74 20.0 ENB VSS EN
small sg13_lv_pmos 1.12 34.0 ENB VDD EN

# Pull NB down while EN is low
small sg13_lv_nmos 1.0 23.0 NB VSS ENB

# Pass IBIAS to NB while EN is high
small sg13_lv_nmos 4.0 26.0 IBIAS NB EN
small sg13_lv_nmos 4.0 27.5 IBIAS NB EN
small sg13_lv_pmos 8.0 31.0 IBIAS NB ENB
small sg13_lv_pmos 8.0 32.5 IBIAS NB ENB

# Surround the block with a substrate tie ring
# The kit's ring marks its inside as substrate, so it goes in before the n-well.
tie_ring ptap -$ring_x $ring_low [expr {$right + $ring_x}] $ring_high 0.6

# Well and well tie of the PMOS pair
rect nwell 29.0 9.2 36.8 19.6
rect nsd 35.55 10.05 36.05 13.95
rect nsc 35.65 10.15 35.95 13.85
rect m1 35.65 9.35 35.95 13.9
via 1 35.8 9.5
rect m2 35.7 [expr {[dict get $tracks VDD] - 0.1}] 35.9 9.5
via 2 35.8 [dict get $tracks VDD]

# Label the ports
pin IBIAS m3 1 0 [expr {$ibias_y - 0.25}] $right [expr {$ibias_y + 0.25}]
pin EN m3 2 0 [expr {[dict get $tracks EN] - 0.25}] $right [expr {[dict get $tracks EN] + 0.25}]
pin TAIL m3 3 0 -$tail_half $right $tail_half
pin NB m3 4 0 [expr {$nb_y - 0.25}] $right [expr {$nb_y + 0.25}]
pin VDD m3 5 0 [expr {[dict get $tracks VDD] - 0.25}] $right [expr {[dict get $tracks VDD] + 0.25}]
pin VSS m1 6 -$ring_x [expr {$ring_low - 0.3}] [expr {$right + $ring_x}] [expr {$ring_low + 0.3}]

finish ophlo_tail
quit -noprompt
