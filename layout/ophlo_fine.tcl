# OPHLO fine trim bank layout

# draw rectangles and place generated devices, in microns
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {gencell instance llx lly args} {
    box values 0 0 0 0
    magic::gencell $gencell $instance {*}$args
    select cell $instance
    move to ${llx}um ${lly}um
    select clear
}

proc stack {x y bottom top} {
    # stack one cut of each via from metal $bottom up to metal $top, centred on x y
    set x1 [expr {$x - 0.1}]
    set y1 [expr {$y - 0.1}]
    set x2 [expr {$x + 0.1}]
    set y2 [expr {$y + 0.1}]
    for {set level $bottom} {$level < $top} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
        rect m$level [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    }
    rect m$top [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
}

puts "ophlo_fine: drawing the unit cell"

# start from nothing left by an earlier run
file delete -force ophlo_fine.mag ophlo_fine_unit.mag

# match the cell's device sizes
set unit_mim 3.1
set fingers 7
set finger_width 1.2
set bits 5
set units 31

# lay out the unit column
# The resistors fill the column's lower 38 um, each in its own ring so that A and C see VSS
# between their bodies. The switch sits above them between its two plates, so A and C stay
# small: each is a plate, one via stack and a bias line kept clear of the other.
set column_pitch 5.6
set ring_c_x 2.54
set plate_size [expr {$unit_mim + 1.2}]
set plate_x 2.0
set switch_width [expr {0.51 * $fingers + 0.3}]
set switch_x [expr {$plate_x + ($plate_size - $switch_width) / 2.0}]
set switch_right [expr {$switch_x + $switch_width}]
set plate_gap 1.0
set tn_plate_y 38.3
set switch_y [expr {$tn_plate_y + $plate_size + $plate_gap}]
set tp_plate_y [expr {$switch_y + 1.7 + $plate_gap}]
set head_a_x 1.27
set head_c_x [expr {$ring_c_x + 1.27}]

load ophlo_fine_unit
box values 0 0 0 0

# place the bias resistors
# A and C take the top heads, B the bottom ones.
place sg13g2::rhigh xra 0 0 w 0.5 l 35 nx 1 bar 0 guard 1
place sg13g2::rhigh xrc $ring_c_x 0 w 0.5 l 35 nx 1 bar 0 guard 1

# place the switch and discharge fingers
# Their gates join on the bottom edge. Stripes run VSS A C A C A C VSS: the five inner fingers
# are the series switch, the two outer ones pull A and C to VSS while the unit turns on.
place sg13g2::sg13_lv_nmos xs $switch_x $switch_y w $finger_width l 0.13 nf $fingers guard 0 \
    topc 0 botc 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0

# place the MIMs about the switch
place sg13g2::cap_cmim xc2 $plate_x $tn_plate_y w $unit_mim l $unit_mim
place sg13g2::cap_cmim xc1 $plate_x $tp_plate_y w $unit_mim l $unit_mim

# collect A, C and VSS
# A leaves the switch upwards on metal1, C and VSS downwards on metal2, so A and C share no
# metal but the stripes themselves: every fF between them adds to Coff and takes from the LSB.
set stripe_top [expr {$switch_y + $finger_width + 0.3}]
set bar_a_y [expr {$switch_y + 1.85}]
set bar_c_y [expr {$switch_y - 1.65}]
set vss_y 37.36
for {set k 0} {$k <= $fingers} {incr k} {
    set sx [expr {$switch_x + 0.02 + 0.51 * $k}]
    if {$k % 2 == 1 && $k < $fingers} {
        rect m1 $sx [expr {$stripe_top - 0.1}] [expr {$sx + 0.26}] [expr {$bar_a_y + 0.1}]
    } else {
        set bottom [expr {$k == 0 ? $vss_y : ($k == $fingers ? $switch_y + 0.5 : $bar_c_y + 0.1)}]
        rect via1 [expr {$sx + 0.03}] [expr {$switch_y + 0.5}] [expr {$sx + 0.23}] [expr {$stripe_top - 0.1}]
        rect m2 $sx $bottom [expr {$sx + 0.26}] [expr {$stripe_top - 0.05}]
    }
}
rect m1 [expr {$switch_x + 0.53}] $bar_a_y [expr {$switch_x + 2.85}] [expr {$bar_a_y + 1.3}]
rect m2 [expr {$switch_x + 1.04}] $bar_c_y [expr {$switch_x + 3.36}] [expr {$bar_c_y + 1.3}]

# lift both bars towards their plates
# At 9 ohm a cut, a dozen cuts a level keep each stack near 3 ohm against the switch's 190.
set stack_a_x [expr {$switch_x + 1.69}]
set stack_c_x [expr {$switch_x + 2.2}]
foreach level {1 2 3 4} {
    rect via$level [expr {$stack_a_x - 0.8}] [expr {$bar_a_y + 0.05}] [expr {$stack_a_x + 0.8}] [expr {$bar_a_y + 1.25}]
    rect m[expr {$level + 1}] [expr {$stack_a_x - 0.9}] $bar_a_y [expr {$stack_a_x + 0.9}] [expr {$bar_a_y + 1.3}]
}
foreach level {2 3 4} {
    rect via$level [expr {$stack_c_x - 0.8}] [expr {$bar_c_y + 0.05}] [expr {$stack_c_x + 0.8}] [expr {$bar_c_y + 1.25}]
    rect m[expr {$level + 1}] [expr {$stack_c_x - 0.9}] $bar_c_y [expr {$stack_c_x + 0.9}] [expr {$bar_c_y + 1.3}]
}

# reach the plates on metal5
# The plates stand a micron clear of the switch's bars: facing plates couple A to C.
rect m5 [expr {$stack_a_x - 0.9}] $bar_a_y [expr {$stack_a_x + 0.9}] [expr {$tp_plate_y + 0.5}]
rect m5 [expr {$stack_c_x - 0.9}] [expr {$tn_plate_y + $plate_size - 0.5}] [expr {$stack_c_x + 0.9}] [expr {$bar_c_y + 1.3}]

# bias A and C from the top heads
stack $head_a_x 36.69 2 3
stack $head_c_x 36.69 2 5

# run the bias lines to the plates
# A's line climbs on metal3: on metal5 it would face the TN plates beside it across half a
# micron and add to Coff. C's rises straight into its plate.
set a_top [expr {$tp_plate_y + 0.85}]
rect m3 [expr {$head_a_x - 0.15}] 36.49 [expr {$head_a_x + 0.15}] [expr {$a_top + 0.2}]
rect m3 [expr {$head_a_x - 0.15}] [expr {$a_top - 0.2}] [expr {$plate_x + 0.7}] [expr {$a_top + 0.2}]
stack [expr {$plate_x + 0.5}] $a_top 3 5
rect m5 [expr {$head_c_x - 0.15}] 36.49 [expr {$head_c_x + 0.15}] [expr {$tn_plate_y + 0.5}]

# tie the outer stripes to VSS
# The left one drops onto A's ring, the right one onto the next column's.
set left_x [expr {$switch_x + 0.02}]
rect m2 1.8 $vss_y [expr {$left_x + 0.26}] [expr {$vss_y + 0.4}]
rect m1 1.8 $vss_y 2.2 [expr {$vss_y + 0.4}]
rect via1 1.9 [expr {$vss_y + 0.1}] 2.1 [expr {$vss_y + 0.3}]
# The right one leaves the switch sideways first, which keeps it clear of C's bar.
set right_x [expr {$column_pitch + 0.65}]
rect m2 [expr {$switch_right - 0.28}] [expr {$switch_y + 0.5}] [expr {$right_x + 0.3}] [expr {$switch_y + 0.9}]
rect m2 $right_x $vss_y [expr {$right_x + 0.3}] [expr {$switch_y + 0.9}]
rect m2 $right_x $vss_y [expr {$right_x + 0.4}] [expr {$vss_y + 0.4}]
rect m1 $right_x $vss_y [expr {$right_x + 0.4}] [expr {$vss_y + 0.4}]
rect via1 [expr {$right_x + 0.1}] [expr {$vss_y + 0.1}] [expr {$right_x + 0.3}] [expr {$vss_y + 0.3}]

# drop B from both heads
rect m2 [expr {$head_a_x - 0.15}] -0.6 [expr {$head_a_x + 0.15}] 1.36
rect m2 [expr {$head_c_x - 0.15}] -0.6 [expr {$head_c_x + 0.15}] 1.36

# drop G between the rings
set g_x [expr {$switch_x + 0.525}]
rect m1 [expr {$g_x - 0.05}] [expr {$switch_y - 0.15}] [expr {$g_x + 0.35}] [expr {$switch_y + 0.25}]
rect via1 [expr {$g_x + 0.035}] [expr {$switch_y - 0.05}] [expr {$g_x + 0.235}] [expr {$switch_y + 0.15}]
rect m2 $g_x -0.6 [expr {$g_x + 0.27}] [expr {$switch_y + 0.2}]

# tie the rings to VSS
rect m1 0 -0.4 $column_pitch 0.6

# name the unit's nets
box values ${head_a_x}um 36.69um ${head_a_x}um 36.69um
label A c m5
box values ${head_c_x}um 36.69um ${head_c_x}um 36.69um
label C c m5
box values [expr {$g_x + 0.135}]um 30um [expr {$g_x + 0.135}]um 30um
label G c m2
box values ${head_a_x}um -0.3um ${head_a_x}um -0.3um
label B c m2
box values 2.5um 0um 2.5um 0um
label VSS c m1

puts "ophlo_fine: placing the array"
load ophlo_fine
box values 0 0 0 0

# place the bits about the centre
# Sixteen, eight, four, two and one units nest like a ruler's marks.
set pattern {4 3 4 2 4 3 4 1 4 3 4 2 4 3 4 0 4 3 4 2 4 3 4 1 4 3 4 2 4 3 4}
set bus_g_y {-1.5 -2.5 -3.5 -4.5 -5.5}
set bus_b_y {-6.5 -7.5 -8.5 -9.5 -10.5}
set cell_bottom -11.5
array set count {0 0 1 0 2 0 3 0 4 0}
for {set column 0} {$column < $units} {incr column} {
    set bit [lindex $pattern $column]
    set x [expr {$column * $column_pitch}]
    box values ${x}um 0um ${x}um 0um
    getcell ophlo_fine_unit child 0 0
    identify XU$bit$count($bit)
    incr count($bit)

    # drop G and B onto their bit's buses
    set yg [lindex $bus_g_y $bit]
    set yb [lindex $bus_b_y $bit]
    rect m2 [expr {$x + $g_x}] $yg [expr {$x + $g_x + 0.27}] -0.5
    rect via2 [expr {$x + $g_x}] [expr {$yg + 0.05}] [expr {$x + $g_x + 0.27}] [expr {$yg + 0.45}]
    foreach head [list $head_a_x $head_c_x] {
        set xh [expr {$x + $head - 0.15}]
        rect m2 $xh $yb [expr {$xh + 0.3}] -0.5
        rect via2 $xh [expr {$yb + 0.05}] [expr {$xh + 0.3}] [expr {$yb + 0.45}]
    }
}
set array_right [expr {$units * $column_pitch}]

# close the last column's VSS
rect m1 [expr {$array_right + 0.65}] -0.4 [expr {$array_right + 1.05}] [expr {$vss_y + 0.4}]

puts "ophlo_fine: tank buses"

# join the top plates on TopMetal1
# Each row runs on past its plates, away from the other, to meet its TopMetal2 bus.
set landing_left [expr {$array_right + 1.5}]
set bus_right [expr {$landing_left + 6.0}]
set first_plate [expr {$plate_x + 0.8}]
set row_tp_bottom [expr {$tp_plate_y + 0.8}]
set row_tn_top [expr {$tn_plate_y + $plate_size - 0.8}]
rect m6 $first_plate $row_tp_bottom $landing_left [expr {$row_tp_bottom + 4.4}]
rect m6 $first_plate [expr {$row_tn_top - 4.4}] $landing_left $row_tn_top

# cover the array with TopMetal2
# All 31 units share the buses, so a bus ohm weighs 31 times on a unit's Q: TopMetal1 alone
# would take a fifth of it. The buses keep 5.2 um apart, over the 5 um that wide lines
# running side by side need, and TN stops at 29.5 um wide, where TopMetal2 would need slits.
set bus_tp_bottom [expr {$row_tp_bottom + 0.8}]
set bus_tp_top [expr {$bus_tp_bottom + 6.5}]
set bus_tn_top [expr {$row_tn_top - 0.8}]
rect m7 0 $bus_tp_bottom $bus_right $bus_tp_top
rect m7 0 [expr {$bus_tn_top - 29.5}] $bus_right $bus_tn_top
rect via6 $first_plate [expr {$bus_tp_bottom + 0.3}] $landing_left [expr {$row_tp_bottom + 4.1}]
rect via6 $first_plate [expr {$row_tn_top - 4.1}] $landing_left [expr {$bus_tn_top - 0.3}]

# land TP and TN at the right edge
rect m6 $landing_left $bus_tp_bottom $bus_right $bus_tp_top
rect m6 $landing_left [expr {$bus_tn_top - 29.5}] $bus_right $bus_tn_top
rect via6 [expr {$landing_left + 0.5}] [expr {$bus_tp_bottom + 0.5}] [expr {$bus_right - 0.5}] [expr {$bus_tp_top - 0.5}]
rect via6 [expr {$landing_left + 0.5}] [expr {$bus_tn_top - 29.0}] [expr {$bus_right - 0.5}] [expr {$bus_tn_top - 0.5}]

puts "ophlo_fine: bit drivers"

# drive each bit
# Inverter b makes B from G, inverter a makes G from FTRIM, each an NMOS and a PMOS in rings.
set driver_x -32.5
set channel_g_x -16.5
set channel_b_x -11.5
set pin_column_x -6.0
for {set bit 0} {$bit < $bits} {incr bit} {
    set y [expr {4.0 + 7.0 * $bit}]
    set yg [lindex $bus_g_y $bit]
    set yb [lindex $bus_b_y $bit]
    set xg [expr {$channel_g_x + 1.0 * $bit}]
    set xb [expr {$channel_b_x + 1.0 * $bit}]
    foreach {stage dx} {b 0.0 a 8.0} {
        set xn [expr {$driver_x + $dx}]
        set xp [expr {$xn + 3.2}]
        place sg13g2::sg13_lv_nmos XN$stage$bit $xn $y w 0.5 l 0.13 nf 1 guard 1 \
            viasrc 0 viadrn 0
        place sg13g2::sg13_lv_pmos XP$stage$bit $xp $y w 1 l 0.13 nf 1 guard 1 \
            viasrc 0 viadrn 0

        # tie the sources to their rings
        rect m1 [expr {$xn + 1.33}] [expr {$y + 1.12}] [expr {$xn + 2.07}] [expr {$y + 1.48}]
        rect m1 [expr {$xp + 1.35}] [expr {$y + 1.4}] [expr {$xp + 2.07}] [expr {$y + 1.7}]

        # drop the gates to the input line
        foreach xd [list $xn $xp] {
            rect m2 [expr {$xd + 1.125}] [expr {$y + 0.2}] [expr {$xd + 1.325}] [expr {$y + 0.975}]
            rect via2 [expr {$xd + 1.125}] [expr {$y + 0.73}] [expr {$xd + 1.325}] [expr {$y + 0.93}]
            rect m3 [expr {$xd + 1.075}] [expr {$y - 1.2}] [expr {$xd + 1.375}] [expr {$y + 0.935}]
        }

        # raise the drains to the output line
        set top [expr {$stage eq "a" ? 3.7 : 4.6}]
        foreach xd [list $xn $xp] drain_y [list 1.2 1.45] gate_top [list 1.625 2.125] {
            set y1 [expr {$y + $drain_y}]
            rect via1 [expr {$xd + 0.845}] $y1 [expr {$xd + 1.045}] [expr {$y1 + 0.2}]
            rect m2 [expr {$xd + 0.4}] [expr {$y1 - 0.01}] [expr {$xd + 1.09}] [expr {$y1 + 0.215}]
            rect via2 [expr {$xd + 0.845}] $y1 [expr {$xd + 1.045}] [expr {$y1 + 0.2}]
            rect m3 [expr {$xd + 0.845}] [expr {$y1 - 0.05}] [expr {$xd + 1.045}] [expr {$y + $top}]
            rect m2 [expr {$xd + 1.125}] [expr {$y + $gate_top}] [expr {$xd + 1.325}] [expr {$y + $gate_top + 0.775}]
        }
        foreach xd [list $xn $xp] {
            rect via3 [expr {$xd + 0.845}] [expr {$y + $top - 0.25}] [expr {$xd + 1.045}] [expr {$y + $top - 0.05}]
        }
    }

    # wire inverter a
    # FTRIM's line runs on past the channels and drops on metal2 to a pin on the bottom edge.
    set xn [expr {$driver_x + 8.0}]
    set xp [expr {$xn + 3.2}]
    set pin_x [expr {$pin_column_x + 1.0 * $bit}]
    rect m3 [expr {$xn + 1.125}] [expr {$y - 1.2}] [expr {$pin_x + 0.3}] [expr {$y - 0.9}]
    rect via2 [expr {$pin_x + 0.05}] [expr {$y - 1.15}] [expr {$pin_x + 0.25}] [expr {$y - 0.95}]
    rect m2 $pin_x $cell_bottom [expr {$pin_x + 0.3}] [expr {$y - 0.9}]
    rect m4 [expr {$xn + 0.795}] [expr {$y + 3.4}] [expr {$xg + 0.5}] [expr {$y + 3.7}]

    # wire inverter b
    set xn $driver_x
    set xp [expr {$xn + 3.2}]
    rect m3 [expr {$xn + 1.125}] [expr {$y - 1.2}] [expr {$xp + 1.325}] [expr {$y - 0.9}]
    rect via3 [expr {$xp + 1.125}] [expr {$y - 1.15}] [expr {$xp + 1.325}] [expr {$y - 0.95}]
    rect m4 [expr {$xp + 1.075}] [expr {$y - 1.2}] [expr {$xg + 0.5}] [expr {$y - 0.9}]
    rect m4 [expr {$xn + 0.795}] [expr {$y + 4.3}] [expr {$xb + 0.5}] [expr {$y + 4.6}]

    # drop the G channel to its bus
    rect m5 $xg $yg [expr {$xg + 0.5}] [expr {$y + 3.7}]
    rect via4 $xg [expr {$y - 1.15}] [expr {$xg + 0.5}] [expr {$y - 0.95}]
    rect via4 $xg [expr {$y + 3.45}] [expr {$xg + 0.5}] [expr {$y + 3.65}]
    stack [expr {$xg + 0.25}] [expr {$yg + 0.25}] 3 5

    # drop the B channel to its bus
    rect m5 $xb $yb [expr {$xb + 0.5}] [expr {$y + 4.6}]
    rect via4 $xb [expr {$y + 4.35}] [expr {$xb + 0.5}] [expr {$y + 4.55}]
    stack [expr {$xb + 0.25}] [expr {$yb + 0.25}] 3 5
}

# run the bit buses on metal3
set bus_x1 [expr {$channel_g_x - 0.2}]
foreach yb [concat $bus_g_y $bus_b_y] {
    rect m3 $bus_x1 $yb $array_right [expr {$yb + 0.5}]
}

puts "ophlo_fine: rails"

# join VSS under the array
set rail_left [expr {$driver_x - 1.0}]
rect m1 $rail_left -0.4 [expr {$array_right + 1.05}] 0.6
set ring_top [expr {4.0 + 7.0 * ($bits - 1) + 2.2}]
foreach dx {0.0 8.0} {
    set xr [expr {$driver_x + $dx}]
    rect m1 [expr {$xr + 0.38}] -0.4 [expr {$xr + 0.62}] $ring_top
}

# join VCT over the PMOS rings
set vct_y [expr {4.0 + 7.0 * ($bits - 1) + 3.6}]
foreach dx {3.2 11.2} {
    set xr [expr {$driver_x + $dx}]
    rect m1 [expr {$xr + 1.83}] 4.4 [expr {$xr + 2.07}] [expr {$vct_y + 0.3}]
}
rect m1 $rail_left $vct_y [expr {$driver_x + 11.2 + 2.07}] [expr {$vct_y + 0.3}]

# land VCT and VSS on metal2
foreach y0 [list $vct_y -0.4] y1 [list [expr {$vct_y + 0.3}] 0.6] {
    set yc [expr {($y0 + $y1) / 2.0}]
    rect m1 $rail_left [expr {$yc - 0.2}] [expr {$rail_left + 0.6}] [expr {$yc + 0.2}]
    rect via1 [expr {$rail_left + 0.2}] [expr {$yc - 0.1}] [expr {$rail_left + 0.4}] [expr {$yc + 0.1}]
    rect m2 $rail_left [expr {$yc - 0.2}] [expr {$rail_left + 0.6}] [expr {$yc + 0.2}]
}

puts "ophlo_fine: ports"

# label every port on metal
# The tank's ports sit at the right edge, FTRIM on the bottom edge, VCT and VSS at the left.
set pin_x [expr {$bus_right - 1.0}]
set pin_tp_y [expr {($bus_tp_bottom + $bus_tp_top) / 2.0}]
set pin_tn_y [expr {$bus_tn_top - 14.75}]
box values ${pin_x}um ${pin_tp_y}um ${pin_x}um ${pin_tp_y}um
label TP c m7
box values ${pin_x}um ${pin_tn_y}um ${pin_x}um ${pin_tn_y}um
label TN c m7
for {set bit 0} {$bit < $bits} {incr bit} {
    set x [expr {$pin_column_x + 1.0 * $bit + 0.15}]
    box values ${x}um [expr {$cell_bottom + 0.2}]um ${x}um [expr {$cell_bottom + 0.2}]um
    label FTRIM$bit c m2
}
set x [expr {$rail_left + 0.3}]
box values ${x}um [expr {$vct_y + 0.15}]um ${x}um [expr {$vct_y + 0.15}]um
label VCT c m2
box values ${x}um 0.1um ${x}um 0.1um
label VSS c m2
foreach name {TP TN FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4 VCT VSS} index {1 2 3 4 5 6 7 8 9} {
    port $name make $index
}
select top cell
puts "ophlo_fine: [box width] x [box height] um"

puts "ophlo_fine: writing GDS"
gds write ophlo_fine.gds

# add the nSD and EXTBlock that Magic leaves off rhigh
# Both lie 0.18 um round the resistor's poly.
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
puts [exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.cell("ophlo_fine")
body = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0))) + body
resistors = poly.merged().interacting(body).sized(180)
top.shapes(layout.layer(7, 0)).insert(resistors)
top.shapes(layout.layer(111, 0)).insert(resistors)
layout.write(sys.argv[1])
print("rhigh implants added over", resistors.count(), "resistors")
} ophlo_fine.gds]

puts "ophlo_fine: extracting capacitance"

# extract the block's own netlist
extract do capacitance
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o ophlo_fine.spice
puts "ophlo_fine: done"
quit -noprompt
