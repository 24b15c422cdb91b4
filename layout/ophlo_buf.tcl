# OPHLO clock buffer layout

source [file join [file dirname [info script]] common.tcl]
load ophlo_buf -silent
puts "ophlo layout: drawing ophlo_buf"

# Side A lies at x = xc - u and side B at x = xc + u, mirrored about x = xc
set xc 18.8

# Logic rows: NMOS tops on one line, PMOS bottoms on another, the routing band between them
# VSS and VDD run over the rows' inner edges, so that the band holds signals only.
set n_top 16.0
set band_low 16.5
set p_bottom [expr {$band_low + 8 * 0.55 + 0.5}]
set height [expr {$p_bottom + 8.8}]

# Y and Z, the weakest stages' outputs, have as neighbours only tracks that lie beside them.
set levels [dict create EN 1 FA 2 FB 2 CLK 2 YA 3 YB 3 ZA 4 XA 5 XB 5 ZB 6 HA 6 HB 6 \
    WA 7 WB 7 VA 8 VB 8 ENB 9]
set drops [dict create]

proc level_y {net} {
    global levels band_low n_top p_bottom
    if {$net eq "VSS"} {return [expr {$n_top - 0.15}]}
    if {$net eq "VDD"} {return [expr {$p_bottom + 0.15}]}
    return [expr {$band_low + ([dict get $levels $net] - 1) * 0.55}]
}

# Note a via from a vertical onto its net's track
proc drop {net x kind} {
    global drops
    dict lappend drops $net [list $x $kind]
}

# Lift a gate pad to Metal4 beside its row
# The landings point away from the row, clear of the device's own Metal2 stripes.
proc gate_stack {x pad dir} {
    set via_y [expr {$pad + $dir * 0.55}]
    set far [expr {$pad + $dir * 0.75}]
    rect m1 [expr {$x - 0.13}] [expr {min($pad, $far)}] [expr {$x + 0.13}] [expr {max($pad, $far)}]
    foreach n {1 2 3} {via $n $x $via_y}
    set near [expr {$pad + $dir * 0.35}]
    set far [expr {$pad + $dir * 1.1}]
    foreach layer {m2 m3} {
        rect $layer [expr {$x - 0.1}] [expr {min($near, $far)}] [expr {$x + 0.1}] [expr {max($near, $far)}]
    }
    return $via_y
}

# Place one logic device and take its columns and gates to the band
# Nets and gates run from the axis outwards; "-" leaves a column unconnected.
proc mos_group {side row model w l nf u nets gates} {
    global xc n_top p_bottom
    if {$row eq "n"} {
        set topc 0; set botc 1; set dir -1
        set yc [expr {$n_top - $w / 2.0}]
    } else {
        set topc 1; set botc 0; set dir 1
        set yc [expr {$p_bottom + $w / 2.0}]
    }
    set cell [mos_cell $model $w $l $nf $topc $botc]
    place_mos $cell $topc $botc [expr {$xc + $side * $u}] $yc
    set bbox [box values]
    set pad [expr {$dir < 0 ? [lindex $bbox 1] + 0.15 : [lindex $bbox 3] - 0.15}]

    # A narrow finger widens its diffusion at the contacts
    set pitch [expr {$w < 0.3 ? $l + 0.44 : 0.38 + $l}]

    # Run the columns into the band on Metal2
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $nets $k]
        if {$net eq "-"} continue
        set x [expr {$xc + $side * ($u + ($k - $nf / 2.0) * $pitch)}]
        set y [level_y $net]
        if {$dir < 0} {
            rect m2 [expr {$x - 0.1}] [expr {$n_top - 0.3}] [expr {$x + 0.1}] [expr {$y + 0.145}]
        } else {
            rect m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$p_bottom + 0.3}]
        }
        drop $net $x 2

        # pad a narrow finger's contacts to the least areas, a rail's away from the gate
        if {$w < 0.5} {
            set edge [expr {$dir < 0 ? $n_top : $p_bottom}]
            rect m1 [expr {$x - 0.15}] [expr {$edge - 0.15}] [expr {$x + 0.15}] [expr {$edge + 0.15}]
            if {$net eq "VSS" || $net eq "VDD"} {
                set x2 [expr {$x + ($k == 0 ? -$side : $side) * 0.4}]
                rect m2 [expr {min($x, $x2) - 0.1}] [expr {$y - 0.145}] [expr {max($x, $x2) + 0.1}] [expr {$y + 0.145}]
            }
        }
    }

    # Bar the fingers of each gate net and bring it down on Metal4
    set k 0
    while {$k < $nf} {
        set net [lindex $gates $k]
        set first $k
        while {$k + 1 < $nf && [lindex $gates [expr {$k + 1}]] eq $net} {incr k}
        set last $k
        incr k
        set x1 [expr {$xc + $side * ($u + ($first + 0.5 - $nf / 2.0) * $pitch)}]
        set x2 [expr {$xc + $side * ($u + ($last + 0.5 - $nf / 2.0) * $pitch)}]
        if {$last > $first} {
            rect m1 [expr {min($x1, $x2) - 0.13}] [expr {$pad - 0.08}] [expr {max($x1, $x2) + 0.13}] [expr {$pad + 0.08}]
        }
        set f [expr {($first + $last) / 2}]
        set x [expr {$xc + $side * ($u + ($f + 0.5 - $nf / 2.0) * $pitch)}]
        set via_y [gate_stack $x $pad $dir]
        set y [level_y $net]
        rect m4 [expr {$x - 0.1}] [expr {min($via_y, $y) - 0.145}] [expr {$x + 0.1}] [expr {max($via_y, $y) + 0.145}]
        drop $net $x 3
        if {$row eq "n"} {set ::gate_via($net,$side) $via_y}
    }
}

# Place a kit generator's device by its lower-left corner
proc place_gen {device name x y args} {
    box values 0 0 0 0
    set_box $x $y $x $y
    magic::gencell sg13g2::$device $name {*}$args
}

# Surround the block with a substrate tie ring
tie_ring ptap 0.3 0.3 [expr {2 * $xc - 0.3}] [expr {$height - 0.3}] 0.6

puts "ophlo layout: input pair and tail"

# Input pair: two rows of six fingers, A B above B A, a dummy at each end
# The top row's gate pads face down and the bottom row's up, into one channel.
set quad_y 4.3
set gap 0.9
place_mos [mos_cell sg13_lv_nmos 2.0 0.13 6 0 1] 0 1 $xc [expr {$quad_y + $gap + 1.0}]
place_mos [mos_cell sg13_lv_nmos 2.0 0.13 6 1 0] 1 0 $xc [expr {$quad_y - $gap - 1.0}]
set top_pad [expr {$quad_y + $gap - 0.22}]
set bottom_pad [expr {$quad_y - $gap + 0.22}]

# Bar each unit's two gates
foreach side {-1 1} {
    set x1 [expr {$xc + $side * 0.125}]
    set x2 [expr {$xc + $side * 0.895}]
    rect m1 [expr {min($x1, $x2)}] [expr {$quad_y + 0.3}] [expr {max($x1, $x2)}] [expr {$top_pad + 0.08}]
    rect m1 [expr {min($x1, $x2)}] [expr {$bottom_pad - 0.08}] [expr {max($x1, $x2)}] [expr {$quad_y - 0.3}]
}

# Tie the dummies' gates to their outer columns on CS
foreach side {-1 1} {
    set x1 [expr {$xc + $side * 1.145}]
    set x2 [expr {$xc + $side * 1.68}]
    set x3 [expr {$xc + $side * 1.38}]
    rect m1 [expr {min($x1, $x2)}] [expr {$top_pad - 0.08}] [expr {max($x1, $x2)}] [expr {$top_pad + 0.08}]
    rect m1 [expr {min($x3, $x2)}] [expr {$top_pad - 0.08}] [expr {max($x3, $x2)}] [expr {$quad_y + $gap + 0.3}]
    rect m1 [expr {min($x1, $x2)}] [expr {$bottom_pad - 0.08}] [expr {max($x1, $x2)}] [expr {$bottom_pad + 0.08}]
    rect m1 [expr {min($x3, $x2)}] [expr {$quad_y - $gap - 0.3}] [expr {max($x3, $x2)}] [expr {$bottom_pad + 0.08}]
}

# Join TP's units on Metal2 and TN's on Metal3, crossing on the axis
set ch $quad_y
via 1 [expr {$xc - 0.51}] [expr {$ch + 0.5}]
via 1 [expr {$xc + 0.51}] [expr {$ch - 0.5}]
rect m2 [expr {$xc - 0.61}] [expr {$ch - 0.1}] [expr {$xc - 0.41}] [expr {$ch + 0.6}]
rect m2 [expr {$xc - 2.3}] [expr {$ch - 0.1}] [expr {$xc + 0.61}] [expr {$ch + 0.1}]
rect m2 [expr {$xc + 0.41}] [expr {$ch - 0.6}] [expr {$xc + 0.61}] [expr {$ch + 0.1}]
foreach {x y} [list [expr {$xc + 0.51}] [expr {$ch + 0.5}] [expr {$xc - 0.51}] [expr {$ch - 0.5}]] {
    via 1 $x $y
    via 2 $x $y
    rect m2 [expr {$x - 0.36}] [expr {$y - 0.1}] [expr {$x + 0.36}] [expr {$y + 0.1}]
}
rect m3 [expr {$xc + 0.41}] [expr {$ch - 0.1}] [expr {$xc + 0.61}] [expr {$ch + 0.6}]
rect m3 [expr {$xc - 0.61}] [expr {$ch - 0.1}] [expr {$xc + 2.3}] [expr {$ch + 0.1}]
rect m3 [expr {$xc - 0.61}] [expr {$ch - 0.6}] [expr {$xc - 0.41}] [expr {$ch + 0.1}]

# Take TP and TN down to the bottom edge on Metal4
via 2 [expr {$xc - 2.2}] $ch
landing m3 [expr {$xc - 2.2}] $ch
foreach side {-1 1} {
    set x [expr {$xc + $side * 2.2}]
    via 3 $x $ch
    rect m4 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] [expr {$ch + 0.145}]
}

# Pair tracks on Metal3 over each row
# Over the bottom row DA and DB cross, so they take two heights.
proc pair_track {y x1 x2 columns} {
    global xc
    rect m3 [expr {$xc + $x1 - 0.145}] [expr {$y - 0.15}] [expr {$xc + $x2 + 0.145}] [expr {$y + 0.15}]
    foreach k $columns {via 2 [expr {$xc + $k * 0.51}] $y}
}
set cs_columns {-3 -2 0 2 3}
pair_track 1.85 -1.53 1.53 $cs_columns
pair_track 2.4 -3.75 0.51 {1}
pair_track 2.95 -0.51 3.75 {-1}
pair_track 5.75 -3.75 -0.51 {-1}
pair_track 5.75 0.51 3.75 {1}
pair_track 6.3 -1.53 1.53 $cs_columns

# Tail: four 4 um fingers, gates barred below
set tail_y 10.3
place_mos [mos_cell sg13_lv_nmos 4.0 1.0 4 0 1] 0 1 $xc $tail_y
rect m1 [expr {$xc - 2.55}] 7.7 [expr {$xc + 2.55}] [expr {$tail_y - 2.14}]
set nb_x [expr {$xc + 0.69}]
foreach n {1 2 3} {via $n $nb_x 7.85}
landing m2 $nb_x 7.85
landing m3 $nb_x 7.85
rect m4 [expr {$nb_x - 0.1}] 0 [expr {$nb_x + 0.1}] 7.995

# Tail's CS and VSS tracks, CS joined to the pair's on Metal4
rect m3 [expr {$xc - 1.525}] 11.15 [expr {$xc + 1.525}] 11.45
foreach side {-1 1} {
    via 2 [expr {$xc + $side * 1.38}] 11.3
    set x [expr {$xc + $side * 1.2}]
    rect m4 [expr {$x - 0.1}] 1.7 [expr {$x + 0.1}] 11.445
    foreach y {1.85 6.3 11.3} {via 3 $x $y}
}
rect m3 0 9.15 [expr {2 * $xc}] 9.45
foreach x [list [expr {$xc - 2.76}] $xc [expr {$xc + 2.76}]] {via 2 $x 9.3}

puts "ophlo layout: logic rows"

# Both halves, mirrored
# The latch sits next to the axis, so that ZA and ZB cross over it on short tracks.
foreach side {-1 1} t {A B} o {B A} {
    # weak latch, driving the other side
    mos_group $side n sg13_lv_nmos 0.2 0.26 1 2.9 [list Z$o VSS] [list Z$t]
    mos_group $side p sg13_lv_pmos 0.3 0.26 1 2.9 [list Z$o VDD] [list Z$t]

    # stage 3
    mos_group $side n sg13_lv_nmos 2.0 0.13 1 4.335 [list W$t VSS] [list Z$t]
    mos_group $side p sg13_lv_pmos 3.0 0.13 1 4.335 [list W$t VDD] [list Z$t]

    # stage 2
    mos_group $side n sg13_lv_nmos 2.0 0.13 1 5.865 [list Z$t VSS] [list Y$t]
    mos_group $side p sg13_lv_pmos 3.0 0.13 1 5.865 [list Z$t VDD] [list Y$t]

    # gate with EN, the inner finger from W
    mos_group $side n sg13_lv_nmos 4.0 0.13 2 7.65 [list V$t - VSS] [list W$t EN]
    mos_group $side p sg13_lv_pmos 5.0 0.13 2 7.65 [list V$t VDD V$t] [list W$t EN]

    # park switch and its dummy
    if {$t eq "A"} {set gates {ENB VDD}} else {set gates {VSS EN}}
    mos_group $side n sg13_lv_nmos 0.3 0.13 1 9.435 [list Y$t VSS] [lindex $gates 0]
    mos_group $side p sg13_lv_pmos 0.3 0.13 1 9.435 [list Y$t VDD] [lindex $gates 1]

    # stage 1 and its supply switches
    # The PMOS share one diffusion: the inverter's finger, then the switch's three.
    mos_group $side n sg13_lv_nmos 2.0 0.13 1 10.965 [list Y$t F$t] [list X$t]
    mos_group $side n sg13_lv_nmos 3.0 0.13 2 12.75 [list F$t VSS F$t] {EN EN}
    mos_group $side p sg13_lv_pmos 3.0 0.13 4 11.73 [list Y$t H$t VDD H$t VDD] [list X$t ENB ENB ENB]
}

# Output driver and enable inverter on the axis
mos_group 1 n sg13_lv_nmos 2.0 0.13 2 -1.02 {CLK VSS CLK} {VA VA}
mos_group 1 p sg13_lv_pmos 2.0 0.13 3 -0.765 {CLK VDD CLK VDD} {VA VA VA}
mos_group 1 n sg13_lv_nmos 1.0 0.13 1 1.275 {ENB VSS} {EN}
mos_group 1 p sg13_lv_pmos 1.5 0.13 1 1.275 {ENB VDD} {EN}

# Take CLK up to the top edge
set clk_x [expr {$xc + 0.51}]
rect m4 [expr {$clk_x - 0.1}] [expr {[level_y CLK] - 0.145}] [expr {$clk_x + 0.1}] $height
drop CLK $clk_x 3

puts "ophlo layout: loads, coupling and bias"

# Well and well tie of the PMOS row
set tie_y [expr {$p_bottom + 6.95}]
rect nwell [expr {$xc - 13.4}] [expr {$p_bottom - 0.6}] [expr {$xc + 13.4}] [expr {$tie_y + 0.7}]
rect nsd [expr {$xc - 12.6}] [expr {$tie_y - 0.275}] [expr {$xc + 12.6}] [expr {$tie_y + 0.275}]
rect nsc [expr {$xc - 12.5}] [expr {$tie_y - 0.155}] [expr {$xc + 12.5}] [expr {$tie_y + 0.155}]
rect m1 [expr {$xc - 13.8}] [expr {$tie_y - 0.155}] [expr {$xc + 13.8}] [expr {$tie_y + 0.155}]

foreach side {-1 1} t {A B} {
    # coupling capacitor: top plate X, bottom plate D
    set plate_low [expr {$xc + $side * 4.3}]
    set plate_high [expr {$xc + $side * 10.5}]
    place_gen cap_cmim xc$t [expr {min($plate_low, $plate_high)}] 1.0 w 5 l 5

    # D from the pair's tracks to the bottom plate and on to the load
    set tab [expr {$xc + $side * 3.75}]
    set t1 [expr {$xc + $side * 3.3}]
    set t2 [expr {$xc + $side * 4.4}]
    rect m5 [expr {min($t1, $t2)}] 2.1 [expr {max($t1, $t2)}] 8.05
    foreach y [list [expr {$side < 0 ? 2.4 : 2.95}] 5.75 7.75] {
        via 3 $tab $y
        via 4 $tab $y
        landing m4 $tab $y
    }
    set load_x [expr {$xc + $side * 12.9}]
    rect m3 [expr {min($tab, $load_x) - 0.145}] 7.6 [expr {max($tab, $load_x) + 0.145}] 7.9
    via 2 $load_x 7.75

    # load resistor below D's track, VDD from above beside the NMOS row
    place_gen rppd xr$t [expr {$load_x - 0.25}] 3.74 w 0.5 l 3 bar 0 guard 0
    rect m2 [expr {$load_x - 0.1}] 7.41 [expr {$load_x + 0.1}] 7.75
    set vdd_x [expr {$xc + $side * 13.7}]
    rect m2 [expr {$vdd_x - 0.1}] 3.83 [expr {$vdd_x + 0.1}] [expr {$tie_y + 0.1}]
    rect m2 [expr {min($load_x, $vdd_x) - 0.1}] 3.83 [expr {max($load_x, $vdd_x) + 0.1}] 4.03
    landing m2 $load_x 3.93
    via 1 $vdd_x $tie_y
    drop VDD $vdd_x 2

    # X from the top plate through TopVia1 to the inverter's gates
    set x_gate [expr {$xc + $side * 10.965}]
    set tab_inner [expr {$xc + $side * 9.5}]
    set tab_outer [expr {$xc + $side * 12.34}]
    rect m6 [expr {min($tab_inner, $tab_outer)}] 1.8 [expr {max($tab_inner, $tab_outer)}] 3.44
    set v1 [expr {$xc + $side * 11.4}]
    set v2 [expr {$xc + $side * 12.02}]
    set_box [expr {min($v1, $v2)}] 2.31 [expr {max($v1, $v2)}] 2.93
    units internal
    sg13g2::via5_draw
    units microns
    set i1 [expr {$xc + $side * 10.72}]
    set i2 [expr {$xc + $side * 12.1}]
    rect m5 [expr {min($i1, $i2)}] 2.27 [expr {max($i1, $i2)}] 2.97
    via 4 $x_gate 2.62
    rect m4 [expr {$x_gate - 0.1}] 2.47 [expr {$x_gate + 0.1}] $gate_via(X$t,$side)

    # bias resistor in four 15 um segments, both ends at the top: Y inside, X outside
    # One 60 um bar would set the block's height, and Magic extracts the kit's snake wrongly.
    set head [level_y Y$t]
    set r1 [expr {$xc + $side * 14.3}]
    set r4 [expr {$xc + $side * 17.24}]
    set bottom [expr {$head + 0.19 - 15.86}]
    place_gen rhigh xrf$t [expr {min($r1, $r4) - 0.25}] $bottom w 0.5 l 15 nx 4 bar 0 guard 0
    set r2 [expr {$xc + $side * 15.28}]
    set r3 [expr {$xc + $side * 16.26}]
    foreach {a b y} [list $r1 $r2 [expr {$bottom + 0.19}] $r2 $r3 $head $r3 $r4 [expr {$bottom + 0.19}]] {
        rect m1 [expr {min($a, $b) - 0.23}] [expr {$y - 0.145}] [expr {max($a, $b) + 0.23}] [expr {$y + 0.145}]
    }
    foreach x [list $r1 $r2 $r3 $r4] {
        landing m2 $x [expr {$bottom + 0.19}]
        landing m2 $x $head
    }
    drop Y$t $r1 2
    rect m2 [expr {$r4 - 0.1}] $head [expr {$r4 + 0.1}] [expr {[level_y X$t] + 0.145}]
    drop X$t $r4 2

    # VSS tracks onto the ring
    set ring [expr {$xc + $side * ($xc - 0.3)}]
    foreach y [list 9.3 [level_y VSS]] {
        via 1 $ring $y
        via 2 $ring $y
        landing m2 $ring $y
    }
    drop VSS $ring 0
}

# Run EN, VDD and VSS out to the block's sides
drop EN 0 0
drop VDD 0 0
drop VSS 0 0
drop VSS [expr {2 * $xc}] 0

puts "ophlo layout: band tracks"

# Draw each net's track over its verticals, with the vias
# An end at the block's side stops there; one at a via covers the via's landing.
dict for {net list} $drops {
    set xs {}
    set ends {}
    foreach d $list {
        set x [lindex $d 0]
        set margin [expr {[lindex $d 1] > 0 ? 0.145 : 0.0}]
        lappend xs $x
        lappend ends [expr {$x - $margin}] [expr {$x + $margin}]
    }
    if {[llength [lsort -real -unique $xs]] < 2} continue
    set ends [lsort -real $ends]
    set y [level_y $net]
    rect m3 [lindex $ends 0] [expr {$y - 0.15}] [lindex $ends end] [expr {$y + 0.15}]
    foreach d $list {
        if {[lindex $d 1] > 0} {via [lindex $d 1] [lindex $d 0] $y}
    }
}

# Label the ports
pin TP m4 1 [expr {$xc - 2.3}] 0 [expr {$xc - 2.1}] 0.6
pin TN m4 2 [expr {$xc + 2.1}] 0 [expr {$xc + 2.3}] 0.6
pin EN m3 3 0 [expr {[level_y EN] - 0.15}] 1.0 [expr {[level_y EN] + 0.15}]
pin NB m4 4 [expr {$nb_x - 0.1}] 0 [expr {$nb_x + 0.1}] 0.6
pin CLK m4 5 [expr {$clk_x - 0.1}] [expr {$height - 0.6}] [expr {$clk_x + 0.1}] $height
pin VDD m3 6 0 [expr {[level_y VDD] - 0.15}] 1.0 [expr {[level_y VDD] + 0.15}]
pin VSS m3 7 0 [expr {[level_y VSS] - 0.15}] 1.0 [expr {[level_y VSS] + 0.15}]

finish ophlo_buf

# Add the EXTBlock that Magic leaves off both resistors, and rhigh's nSD
# Both lie 0.18 um round the poly; EXTBlock is closed across each row of segments.
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
puts [exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
count = 0
for cell in layout.each_cell():
    kind = cell.name.split("_")[0]
    if kind not in ("rhigh", "rppd"):
        continue
    body = db.Region(cell.shapes(layout.layer(128, 0)))
    poly = db.Region(cell.shapes(layout.layer(5, 0))) + body
    resistors = poly.merged().interacting(body).sized(180)
    if kind == "rhigh":
        cell.shapes(layout.layer(7, 0)).insert(resistors)
    cell.shapes(layout.layer(111, 0)).insert(resistors.sized(160).sized(-160))
    count += resistors.count()
layout.write(sys.argv[1])
print(f"ophlo layout: resistor implants added over {count} resistor bodies")
} ophlo_buf.gds]
quit -noprompt
