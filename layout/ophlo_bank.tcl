# OPHLO capacitor bank layout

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

puts "ophlo_bank: drawing the unit cell"

# start from nothing left by an earlier run
file delete -force ophlo_bank.mag ophlo_bank_unit.mag

# device sizes, as in cells/ophlo_bank.spice
set unit_mim 10.9
set fingers 26
set finger_width 2.8

# fixed capacitor, each of its two plates: resize it here
# The width stays at the generator's 30 um limit, so the height sets the value.
set fixed_w 30.0
set fixed_l 18.0

# unit cell geometry, in microns from the column's lower-left corner
set switch_x 4.72
set switch_y 17.7
set switch_width [expr {0.51 * $fingers + 0.3}]
set column_pitch [expr {$switch_x + $switch_width + 0.94}]
set plate_size [expr {$unit_mim + 1.2}]
set plate_x [expr {$switch_x + ($switch_width - $plate_size) / 2.0}]
set tn_plate_y 0.3
set tp_plate_y [expr {37.6 - $plate_size}]

# discharge devices under the plates, A's above band A and C's below band C
set discharge_width 2.0
set discharge_x 5.0
set discharge_a_y 25.2
set discharge_c_y 10.5

load ophlo_bank_unit
box values 0 0 0 0

# bias resistors: one guard ring, left one from A, right one from C
place sg13g2::rhigh xr 0 0 w 0.5 l 35 nx 2 bar 0 guard 1

# switch: gates joined on the bottom edge, bare metal1 stripes
place sg13g2::sg13_lv_nmos xs $switch_x $switch_y w $finger_width l 0.13 nf $fingers guard 0 \
    topc 0 botc 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0

# MIMs: TN side below the switch, TP side above
place sg13g2::cap_cmim xc2 $plate_x $tn_plate_y w $unit_mim l $unit_mim
place sg13g2::cap_cmim xc1 $plate_x $tp_plate_y w $unit_mim l $unit_mim

# collect A above the switch on metal1 and C below it on metal2
# The two sides leave the fingers in opposite directions, so A and C share no metal but the
# stripes themselves: every fF between them adds to Coff and takes from the LSB. Each C stripe
# carries Via1 over its whole length, since a short via row there cost a tenth of an ohm.
set switch_right [expr {$switch_x + $switch_width}]
set plate_right [expr {$plate_x + $plate_size}]
set stripe_top [expr {$switch_y + $finger_width + 0.3}]
set band_a_y [expr {$switch_y + $finger_width + 1.0}]
set band_c_y [expr {$switch_y - 0.6}]
set band_height 3.4
for {set k 0} {$k <= $fingers} {incr k} {
    set sx [expr {$switch_x + 0.02 + 0.51 * $k}]
    if {$k % 2 == 0} {
        rect m1 $sx [expr {$stripe_top - 0.1}] [expr {$sx + 0.26}] [expr {$band_a_y + 0.1}]
    } else {
        rect via1 [expr {$sx + 0.03}] [expr {$switch_y + 0.5}] [expr {$sx + 0.23}] [expr {$stripe_top - 0.1}]
        rect m2 $sx [expr {$band_c_y - 0.1}] [expr {$sx + 0.26}] [expr {$stripe_top - 0.05}]
    }
}

# stack both bands up to metal5 in arrays of seven rows
set band_a_top [expr {$band_a_y + $band_height}]
set band_c_bottom [expr {$band_c_y - $band_height}]
rect m1 $switch_x $band_a_y $switch_right $band_a_top
foreach level {1 2 3 4} {
    rect via$level [expr {$switch_x + 0.05}] [expr {$band_a_y + 0.05}] [expr {$switch_right - 0.05}] [expr {$band_a_top - 0.05}]
}
rect m5 $switch_x $band_a_y $switch_right $band_a_top
rect m5 $plate_x $band_a_top $plate_right $tp_plate_y
rect m2 $switch_x $band_c_bottom $switch_right $band_c_y
foreach level {2 3 4} {
    rect via$level [expr {$switch_x + 0.05}] [expr {$band_c_bottom + 0.05}] [expr {$switch_right - 0.05}] [expr {$band_c_y - 0.05}]
}
rect m5 $switch_x $band_c_bottom $switch_right $band_c_y
rect m5 $plate_x [expr {$tn_plate_y + $plate_size}] $plate_right $band_c_bottom

# bias A and C through the resistors' far ends (their heads carry via1)
stack 1.27 36.69 2 5
rect m5 1.0 36.2 $plate_x 37.6
stack 2.25 1.21 2 5
rect m5 1.95 0.3 $plate_x 1.7

# bring B out at both ends and G up beside the switch
rect m2 1.12 -0.6 1.42 1.36
rect m2 2.1 36.54 2.4 38.4
rect m1 3.85 [expr {$switch_y + 0.07}] [expr {$switch_x + 0.3}] [expr {$switch_y + 0.23}]
rect m1 3.85 [expr {$switch_y - 0.1}] 4.25 [expr {$switch_y + 0.3}]
rect via1 3.95 [expr {$switch_y}] 4.15 [expr {$switch_y + 0.2}]
rect m2 3.9 [expr {$switch_y - 0.05}] 4.2 38.4

# discharge A and C to VSS from G
# Gate contacts face away from the bands, so each drain reaches its band on a short strap.
place sg13g2::sg13_lv_nmos xda $discharge_x $discharge_a_y w $discharge_width l 0.13 nf 1 \
    guard 0 topc 1 botc 0 viasrc 0 viadrn 0
place sg13g2::sg13_lv_nmos xdc $discharge_x $discharge_c_y w $discharge_width l 0.13 nf 1 \
    guard 0 topc 0 botc 1 viasrc 0 viadrn 0
set source_left [expr {$discharge_x + 0.02}]
set source_right [expr {$discharge_x + 0.28}]
set drain_left [expr {$discharge_x + 0.53}]
set drain_right [expr {$discharge_x + 0.79}]
set gate_right [expr {$discharge_x + 0.505}]

# join A's drain to band A, its source to the ring, its gate to G
set a_strip_bottom [expr {$discharge_a_y + 0.25}]
set a_gate_bottom [expr {$discharge_a_y + $discharge_width + 0.255}]
rect m1 $drain_left [expr {$band_a_top - 0.02}] $drain_right [expr {$a_strip_bottom + 0.15}]
rect m1 3.0 $a_strip_bottom $source_right [expr {$a_strip_bottom + 0.3}]
rect m2 3.9 $a_gate_bottom $gate_right [expr {$a_gate_bottom + 0.29}]

# join C's drain to a Metal2 tab under band C, its source and gate likewise
# The tab keeps Via1 clear of the band's Via2 array.
set c_strip_top [expr {$discharge_c_y + $discharge_width + 0.3}]
set c_source_y [expr {$discharge_c_y + 0.7}]
set c_gate_bottom [expr {$discharge_c_y + 0.005}]
set tab_bottom [expr {$band_c_bottom - 0.55}]
rect m1 $drain_left [expr {$c_strip_top - 0.1}] $drain_right [expr {$tab_bottom + 0.35}]
rect via1 [expr {$drain_left + 0.03}] [expr {$tab_bottom + 0.1}] [expr {$drain_right - 0.03}] [expr {$tab_bottom + 0.3}]
rect m2 [expr {$drain_left - 0.02}] $tab_bottom [expr {$drain_right + 0.02}] [expr {$band_c_bottom + 0.02}]
rect m1 3.0 $c_source_y $source_right [expr {$c_source_y + 0.3}]
rect m2 3.9 $c_gate_bottom $gate_right [expr {$c_gate_bottom + 0.29}]
rect m2 3.9 $c_gate_bottom 4.2 [expr {$switch_y - 0.05}]

# tie the guard ring to the VSS rail
rect m1 0 -0.4 $column_pitch 0.6

# land TopVia2 over the whole of both top plates
set via_left [expr {$plate_x + 1.3}]
set via_right [expr {$plate_right - 1.3}]
rect via6 $via_left [expr {$tn_plate_y + 1.3}] $via_right [expr {$tn_plate_y + $plate_size - 1.3}]
rect via6 $via_left [expr {$tp_plate_y + 1.3}] $via_right [expr {$tp_plate_y + $plate_size - 1.3}]

# name the unit's nets
box values 1.27um 36.69um 1.27um 36.69um
label A c m5
box values 2.25um 1.21um 2.25um 1.21um
label C c m5
box values 4.05um 30um 4.05um 30um
label G c m2
box values 1.27um -0.3um 1.27um -0.3um
label B c m2
box values 9um 0um 9um 0um
label VSS c m1

puts "ophlo_bank: placing the array"
load ophlo_bank
box values 0 0 0 0

# bits about the centre: 8-4-2-1 mirrored, the fixed capacitor between the halves
set pattern {3 2 3 1 3 2 3 0 3 2 3 1 3 2 3}
set bus_g_y {39.0 40.0 41.0 42.0}
set bus_bt_y {43.0 44.0 45.0 46.0}
set bus_bb_y {-1.5 -2.5 -3.5 -4.5}
set cf_width [expr {$fixed_w + 1.2}]
set cf_height [expr {$fixed_l + 1.2}]
set fixed_x [expr {8 * $column_pitch}]
set fixed_width [expr {2 * $cf_width + 3.0}]
array set count {0 0 1 0 2 0 3 0}
for {set column 0} {$column < 15} {incr column} {
    set bit [lindex $pattern $column]
    set x [expr {$column * $column_pitch + ($column >= 8 ? $fixed_width : 0.0)}]
    box values ${x}um 0um ${x}um 0um
    getcell ophlo_bank_unit child 0 0
    identify XU$bit$count($bit)
    incr count($bit)

    # drop G and B onto their bit's buses
    set yg [lindex $bus_g_y $bit]
    set ybt [lindex $bus_bt_y $bit]
    set ybb [lindex $bus_bb_y $bit]
    rect m2 [expr {$x + 3.9}] 38.3 [expr {$x + 4.2}] [expr {$yg + 0.5}]
    rect via2 [expr {$x + 3.9}] [expr {$yg + 0.05}] [expr {$x + 4.2}] [expr {$yg + 0.45}]
    rect m2 [expr {$x + 2.1}] 38.3 [expr {$x + 2.4}] [expr {$ybt + 0.5}]
    rect via2 [expr {$x + 2.1}] [expr {$ybt + 0.05}] [expr {$x + 2.4}] [expr {$ybt + 0.45}]
    rect m2 [expr {$x + 1.12}] $ybb [expr {$x + 1.42}] -0.5
    rect via2 [expr {$x + 1.12}] [expr {$ybb + 0.05}] [expr {$x + 1.42}] [expr {$ybb + 0.45}]
}
set array_right [expr {14 * $column_pitch + $fixed_width + $switch_x + $switch_width}]

puts "ophlo_bank: fixed capacitor"

# place the fixed capacitor at the centre
# XCF1 has TP on top and XCF2 has TN on top. Each bottom plate leaves on the side where its own
# net's strip passes, so the two nets interlock in a Z on both top metals and never cross. The
# plates lie 30 um wide and 18 um tall, so a bottom plate's current crosses the short side.
set cf1_x [expr {$fixed_x + 1.0}]
set cf1_y [expr {37.6 - $cf_height}]
set cf2_x [expr {$cf1_x + $cf_width + 1.0}]
set cf2_y 0.3
place sg13g2::cap_cmim XCF1 $cf1_x $cf1_y w $fixed_w l $fixed_l
place sg13g2::cap_cmim XCF2 $cf2_x $cf2_y w $fixed_w l $fixed_l
set plate1_left [expr {$cf1_x + 0.8}]
set plate1_right [expr {$cf1_x + $cf_width - 0.8}]
set plate1_bottom [expr {$cf1_y + 0.8}]
set plate2_left [expr {$cf2_x + 0.8}]
set plate2_right [expr {$cf2_x + $cf_width - 0.8}]
set plate2_top [expr {$cf2_y + $cf_height - 0.8}]

# take XCF1's bottom plate down to the TN strip, XCF2's up to the TP strip
# Six rows of TopVia1 sit beside each plate. A taller pad would move their centre away.
set strip_tn_top [expr {$plate1_bottom - 1.64}]
set strip_tp_bottom [expr {$plate2_top + 1.64}]
set pad_height 6.9
set pad1_bottom [expr {$cf1_y - $pad_height}]
set pad2_top [expr {$cf2_y + $cf_height + $pad_height}]
rect m5 $cf1_x $pad1_bottom [expr {$cf1_x + $cf_width}] $cf1_y
rect via5 [expr {$cf1_x + 0.3}] [expr {$pad1_bottom + 0.1}] [expr {$cf1_x + $cf_width - 0.3}] [expr {$strip_tn_top - 0.42}]
rect m5 $cf2_x [expr {$cf2_y + $cf_height}] [expr {$cf2_x + $cf_width}] $pad2_top
rect via5 [expr {$cf2_x + 0.3}] [expr {$strip_tp_bottom + 0.42}] [expr {$cf2_x + $cf_width - 0.3}] [expr {$pad2_top - 0.1}]

puts "ophlo_bank: tank buses"

# join the top plates into rows on TopMetal1
set first_plate [expr {$plate_x + 0.8}]
set last_plate [expr {14 * $column_pitch + $fixed_width + $plate_right - 0.8}]
set left_end [expr {7 * $column_pitch + $plate_right - 0.8}]
set right_start [expr {8 * $column_pitch + $fixed_width + $plate_x + 0.8}]
set row_tp_bottom [expr {$tp_plate_y + 0.8}]
set row_tp_top [expr {$tp_plate_y + $plate_size - 0.8}]
set row_tn_bottom [expr {$tn_plate_y + 0.8}]
set row_tn_top [expr {$tn_plate_y + $plate_size - 0.8}]
rect m6 $first_plate $row_tp_bottom [expr {$plate1_left + 1.0}] $row_tp_top
rect m6 [expr {$plate1_right - 1.0}] $strip_tp_bottom [expr {$right_start + 1.0}] 37.6
rect m6 $right_start $row_tp_bottom $last_plate $row_tp_top
rect m6 $first_plate $row_tn_bottom $left_end $row_tn_top
rect m6 [expr {$left_end - 1.0}] 0.3 [expr {$plate2_left + 1.0}] $strip_tn_top
rect m6 [expr {$plate2_right - 1.0}] $row_tn_bottom $last_plate $row_tn_top

# cover both halves with TopMetal2, TP over XCF1 and TN over XCF2
# The buses keep 5 um apart, the spacing of wide lines that run side by side over 50 um. Each
# reaches over its own fixed plate in a tab as wide as the plate, a run under 50 um, and stays
# at least 2 um from the other bus there.
set bus_left 0.0
set bus_right $array_right
set tn_bus_top 16.6
set tp_bus_bottom 21.6
set tp_over_cf1 [expr {$plate1_bottom - 0.5}]
set tn_over_cf2 [expr {$plate2_top + 0.5}]
if {$tp_over_cf1 - 2.0 < $tn_bus_top || $tn_over_cf2 + 2.0 > $tp_bus_bottom} {
    error "ophlo_bank: a fixed plate's tab comes within 2 um of the other bus"
}
rect m7 $bus_left $tp_bus_bottom $bus_right 37.9
rect m7 $plate1_left $tp_over_cf1 $plate1_right $tp_bus_bottom
rect m7 $bus_left -0.3 $bus_right $tn_bus_top
rect m7 $plate2_left $tn_bus_top $plate2_right $tn_over_cf2

# join both top metals over the fixed plates and strips
rect via6 [expr {$plate1_left + 0.5}] [expr {$plate1_bottom + 0.5}] [expr {$plate1_right - 0.5}] [expr {$cf1_y + $cf_height - 1.3}]
rect via6 [expr {$plate2_left + 0.5}] [expr {$cf2_y + 1.3}] [expr {$plate2_right - 0.5}] [expr {$plate2_top - 0.5}]
rect via6 $cf1_x 0.8 [expr {$cf1_x + $cf_width}] [expr {$tn_bus_top - 0.5}]
rect via6 $cf2_x [expr {$tp_bus_bottom + 0.5}] [expr {$cf2_x + $cf_width}] 37.1

puts "ophlo_bank: bit drivers"

# per bit: inverter b (G -> B) then inverter a (TRIM -> G), each an NMOS and a PMOS in rings
set driver_x -32.5
set channel_g_x -16.5
set channel_b_x -11.5
array set width_n {a 2.0 b 0.5}
array set width_p {a 4.0 b 1.0}
for {set bit 0} {$bit < 4} {incr bit} {
    set y [expr {4.0 + 7.0 * $bit}]
    set yg [lindex $bus_g_y $bit]
    set ybt [lindex $bus_bt_y $bit]
    set ybb [lindex $bus_bb_y $bit]
    set xg [expr {$channel_g_x + 1.0 * $bit}]
    set xb [expr {$channel_b_x + 1.0 * $bit}]
    foreach {stage dx} {b 0.0 a 8.0} {
        set xn [expr {$driver_x + $dx}]
        set xp [expr {$xn + 3.2}]
        place sg13g2::sg13_lv_nmos XN$stage$bit $xn $y w $width_n($stage) l 0.13 nf 1 guard 1 \
            viasrc 0 viadrn 0
        place sg13g2::sg13_lv_pmos XP$stage$bit $xp $y w $width_p($stage) l 0.13 nf 1 guard 1 \
            viasrc 0 viadrn 0

        # sources to their rings
        rect m1 [expr {$xn + 1.33}] [expr {$y + 1.12}] [expr {$xn + 2.07}] [expr {$y + 1.48}]
        rect m1 [expr {$xp + 1.35}] [expr {$y + 1.4}] [expr {$xp + 2.07}] [expr {$y + 1.7}]

        # gates down to the input line
        foreach xd [list $xn $xp] {
            rect m2 [expr {$xd + 1.125}] [expr {$y + 0.2}] [expr {$xd + 1.325}] [expr {$y + 0.975}]
            rect via2 [expr {$xd + 1.125}] [expr {$y + 0.73}] [expr {$xd + 1.325}] [expr {$y + 0.93}]
            rect m3 [expr {$xd + 1.075}] [expr {$y - 1.2}] [expr {$xd + 1.375}] [expr {$y + 0.935}]
        }

        # drains up to the output line, clear of both gate pads
        # Each device grows upwards from its bottom gate pad, so only the top pad follows W.
        set top [expr {$stage eq "a" ? 3.7 : 4.6}]
        set gate_tops [list [expr {1.125 + $width_n($stage)}] [expr {1.125 + $width_p($stage)}]]
        foreach xd [list $xn $xp] drain_y [list 1.2 1.45] gate_top $gate_tops {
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

    # inverter a: TRIM in, G out
    set xn [expr {$driver_x + 8.0}]
    set xp [expr {$xn + 3.2}]
    rect m3 [expr {$xn + 1.125}] [expr {$y - 1.2}] [expr {$driver_x + 26.0}] [expr {$y - 0.9}]
    set pin_x [expr {$driver_x + 25.7}]
    box values ${pin_x}um [expr {$y - 1.05}]um ${pin_x}um [expr {$y - 1.05}]um
    label TRIM$bit c m3
    rect m4 [expr {$xn + 0.795}] [expr {$y + 3.4}] [expr {$xg + 0.5}] [expr {$y + 3.7}]

    # inverter b: G in, B out
    set xn $driver_x
    set xp [expr {$xn + 3.2}]
    rect m3 [expr {$xn + 1.125}] [expr {$y - 1.2}] [expr {$xp + 1.325}] [expr {$y - 0.9}]
    rect via3 [expr {$xp + 1.125}] [expr {$y - 1.15}] [expr {$xp + 1.325}] [expr {$y - 0.95}]
    rect m4 [expr {$xp + 1.075}] [expr {$y - 1.2}] [expr {$xg + 0.5}] [expr {$y - 0.9}]
    rect m4 [expr {$xn + 0.795}] [expr {$y + 4.3}] [expr {$xb + 0.5}] [expr {$y + 4.6}]

    # G channel from the drivers to its top bus
    rect m5 $xg [expr {$y - 1.2}] [expr {$xg + 0.5}] [expr {$yg + 0.5}]
    rect via4 $xg [expr {$y - 1.15}] [expr {$xg + 0.5}] [expr {$y - 0.95}]
    rect via4 $xg [expr {$y + 3.45}] [expr {$xg + 0.5}] [expr {$y + 3.65}]
    stack [expr {$xg + 0.25}] [expr {$yg + 0.25}] 3 5

    # B channel from its bottom bus to its top bus
    rect m5 $xb $ybb [expr {$xb + 0.5}] [expr {$ybt + 0.5}]
    rect via4 $xb [expr {$y + 4.35}] [expr {$xb + 0.5}] [expr {$y + 4.55}]
    stack [expr {$xb + 0.25}] [expr {$ybt + 0.25}] 3 5
    stack [expr {$xb + 0.25}] [expr {$ybb + 0.25}] 3 5
}

# bit buses on metal3 from the channels to the last column
set bus_x1 [expr {$channel_g_x - 0.2}]
foreach yb [concat $bus_g_y $bus_bt_y $bus_bb_y] {
    rect m3 $bus_x1 $yb $array_right [expr {$yb + 0.5}]
}

puts "ophlo_bank: rails"

# VSS: the rail under the array, the NMOS rings
rect m1 $driver_x -0.4 [expr {$array_right + 0.9}] 0.6
foreach dx {0.0 8.0} {
    set xr [expr {$driver_x + $dx}]
    rect m1 [expr {$xr + 0.38}] -0.4 [expr {$xr + 0.62}] [expr {4.0 + 21.0 + 2.2}]
}

# VCT: the PMOS rings
# The rail runs over the top NMOS of inverter a, so it clears that ring, and it ends on the
# left side of the last PMOS ring, short of that PMOS's drain.
set vct_y [expr {4.0 + 21.0 + 4.0}]
foreach dx {3.2 11.2} {
    set xr [expr {$driver_x + $dx}]
    rect m1 [expr {$xr + 1.83}] 4.4 [expr {$xr + 2.07}] [expr {$vct_y + 0.3}]
}
rect m1 [expr {$driver_x + 3.2 + 1.83}] $vct_y [expr {$driver_x + 11.2 + 0.62}] [expr {$vct_y + 0.3}]

puts "ophlo_bank: ports"

# label every port on metal, the tank's on TopMetal2 between the fixed plates
# The tank is fed there, next to the fixed capacitor that carries most of its current.
set pin_x [expr {$cf1_x + $cf_width + 0.5}]
box values ${pin_x}um 33um ${pin_x}um 33um
label TP c m7
box values ${pin_x}um 4.8um ${pin_x}um 4.8um
label TN c m7
box values [expr {$driver_x + 9.0}]um [expr {$vct_y + 0.15}]um [expr {$driver_x + 9.0}]um [expr {$vct_y + 0.15}]um
label VCT c m1
box values [expr {$driver_x + 2.0}]um 0.1um [expr {$driver_x + 2.0}]um 0.1um
label VSS c m1
foreach name {TP TN TRIM0 TRIM1 TRIM2 TRIM3 VCT VSS} index {1 2 3 4 5 6 7 8} {
    port $name make $index
}
select top cell

puts "ophlo_bank: writing GDS"
gds write ophlo_bank.gds

# add the nSD and EXTBlock that Magic leaves off rhigh
# Both lie 0.18 um round the resistor's poly; EXTBlock is closed across each pair, whose
# 0.12 um gap would break its 0.31 um spacing rule.
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
puts [exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.cell("ophlo_bank")
body = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0))) + body
resistors = poly.merged().interacting(body).sized(180)
top.shapes(layout.layer(7, 0)).insert(resistors)
top.shapes(layout.layer(111, 0)).insert(resistors.sized(160).sized(-160))
layout.write(sys.argv[1])
print("rhigh implants added over", resistors.count(), "resistors")
} ophlo_bank.gds]

puts "ophlo_bank: extracting capacitance"
extract do capacitance
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o ophlo_bank.spice
puts "ophlo_bank: done"
quit -noprompt
