# OPHLO regulator layout

source [file join [file dirname [info script]] common.tcl]
load ophlo_fvf -silent
puts "ophlo layout: drawing ophlo_fvf"

# Contact pitch along a row
proc pitch {l} {
    global ruleset
    return [expr {2 * [dict get $ruleset gate_to_diffcont] + $l}]
}

# Paint a rectangle given by any two corners
proc span {layer x1 y1 x2 y2} {
    rect $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

# Place nf fingers by the first column and return the columns
# edge is the diffusion's edge on the pad side; side is 1 with the pads above, -1 below.
proc device {type w l nf x0 edge side} {
    set topc [expr {$side > 0}]
    set botc [expr {$side < 0}]
    set cell [mos_cell $type $w $l $nf $topc $botc]
    place_mos $cell $topc $botc [expr {$x0 + $nf * [pitch $l] / 2.0}] [expr {$edge - $side * $w / 2.0}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {lappend columns [expr {$x0 + $k * [pitch $l]}]}
    return $columns
}

# Gate bar over the pads
proc bar {x1 x2 edge side} {
    span m1 $x1 [expr {$edge + $side * 0.14}] $x2 [expr {$edge + $side * 0.6}]
}

# Place two-finger units and dummy fingers (pattern dAABd) with one gate bar
# Returns each letter's drain columns, and the sources under S.
proc mirror_row {type w l x0 edge side pattern} {
    set p [pitch $l]
    set half [expr {max(0.13, $l / 2.0 - 0.02)}]
    set k 0
    set row [dict create S $x0]
    foreach unit [split $pattern ""] {
        set x [expr {$x0 + $k * $p}]
        if {$unit ne "d"} {
            device $type $w $l 2 $x $edge $side
            dict lappend row $unit [expr {$x + $p}]
            dict lappend row S [expr {$x + 2 * $p}]
            incr k 2
            continue
        }

        # tie the dummy's gate to its outer column
        device $type $w $l 1 $x $edge $side
        dict lappend row S [expr {$x + $p}]
        set outer [expr {$k == 0 ? $x : $x + $p}]
        set gate [expr {$x + $p / 2.0 + ($k == 0 ? $half : -$half)}]
        span m1 [expr {$outer - 0.15}] [expr {$edge + $side * 0.14}] $gate [expr {$edge + $side * 0.3}]
        span m1 [expr {$outer - 0.15}] [expr {$edge - $side * 0.2}] [expr {$outer + 0.15}] [expr {$edge + $side * 0.3}]
        incr k
    }
    bar [expr {$x0 + 1.5 * $p - $half}] [expr {$x0 + ($k - 1.5) * $p + $half}] $edge $side
    return $row
}

# Run columns' Metal1 out to a rail
proc to_rail {columns edge rail} {
    foreach x $columns {span m1 [expr {$x - 0.15}] $edge [expr {$x + 0.15}] $rail}
}

# Run columns' Metal2 from inside the diffusion to a track, through the gate bar for a diode
proc risers {columns edge track {diode 0}} {
    set inside [expr {$track > $edge ? $edge - 0.15 : $edge + 0.15}]
    foreach x $columns {
        span m2 [expr {$x - 0.1}] $inside [expr {$x + 0.1}] $track
        via 2 $x $track
        if {$diode} {via 1 $x [expr {$edge + ($track > $edge ? 0.37 : -0.37)}]}
    }
}

# Lift a gate bar onto Metal2 and run it to a track
proc gate_riser {x bar_y track} {
    via 1 $x $bar_y
    span m2 [expr {$x - 0.1}] $bar_y [expr {$x + 0.1}] $track
    via 2 $x $track
}

# Metal3 track of 0.5 um, one segment per pair of ends
proc track {y args} {
    foreach {x1 x2} $args {rect m3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]}
}

# Metal4 jumper between two tracks
proc jumper {x y1 y2} {
    span m4 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    via 3 $x $y1
    via 3 $x $y2
}

# Via2 down each column inside a band
proc band_vias {columns y1 y2} {
    foreach x $columns {rect via2 [expr {$x - 0.1}] [expr {$y1 + 0.1}] [expr {$x + 0.1}] [expr {$y2 - 0.1}]}
}

# Split a row's columns into the even and the odd ones
proc alternate {columns} {
    set even {}
    set odd {}
    foreach x $columns k [lsearch -all $columns *] {
        if {$k % 2} {lappend odd $x} else {lappend even $x}
    }
    return [list $even $odd]
}

# Vertical Metal4 strap with via arrays onto Metal3 bands
proc strap {x y1 y2 bands} {
    rect m4 [expr {$x - 0.4}] $y1 [expr {$x + 0.4}] $y2
    foreach {b1 b2} $bands {rect via3 [expr {$x - 0.3}] [expr {$b1 + 0.1}] [expr {$x + 0.3}] [expr {$b2 - 0.1}]}
}

# Stack single vias between two metals, with landings
proc stack {x y bottom top} {
    for {set n $bottom} {$n < $top} {incr n} {
        via $n $x $y
        landing m$n $x $y
    }
    landing m$top $x $y
}

# Substrate (ptap) or well (ntap) tie strip under Metal1
proc tie_strip {type x1 y1 x2 y2} {
    set kind [expr {$type eq "ptap" ? "p" : "n"}]
    rect ${kind}sd $x1 $y1 $x2 $y2
    rect ${kind}sc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect m1 $x1 $y1 $x2 $y2
}

# Well ties at both ends of a PMOS row, linked to its end columns
# Short links keep the end columns narrow beside their neighbours.
proc end_ties {x_first x_last y1 y2} {
    tie_strip ntap [expr {$x_first - 1.15}] [expr {$y1 + 0.3}] [expr {$x_first - 0.65}] [expr {$y2 - 0.3}]
    tie_strip ntap [expr {$x_last + 0.65}] [expr {$y1 + 0.3}] [expr {$x_last + 1.15}] [expr {$y2 - 0.3}]
    for {set y [expr {$y1 + 0.4}]} {$y < $y2 - 0.4} {set y [expr {$y + 1.2}]} {
        rect m1 [expr {$x_first - 0.65}] $y $x_first [expr {$y + 0.3}]
        rect m1 $x_last $y [expr {$x_last + 0.65}] [expr {$y + 0.3}]
    }
}

# Place a 30 um MIM by its centre
proc mim {x y} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w 30 l 30]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $x] [snap $y]
}

# Plan the floor
# The transistors sit in a substrate ring at the lower left, VREF's capacitor to their right
# and Cc's two halves above them. Their rows run from the NMOS at the bottom through a channel
# of tracks, the PMOS mirrors and M1 in its own well on VCT up to the pass.
set ring_right 35.7
set ring_top 41.8
set cap_left 39.0
set half_cap 15.6
set n_edge 1.6
set p_edge 20.4
lassign {7.85 8.65 9.45 10.25} low_ss_sn low_nb low_vc_dp low_xd_dm
lassign {11.05 11.85 12.65 13.45 14.25} up_xd up_dp up_pb up_vc up_en_nb

# Surround the transistors with a substrate tie ring
# The kit's ring marks its inside as substrate, so it goes in before the n-wells.
tie_ring ptap 0.5 0.5 $ring_right $ring_top 0.6
rect m1 0.2 0.2 [expr {$ring_right + 0.3}] [expr {$n_edge - 0.14}]

puts "ophlo layout: NMOS row"

# Place the sink MS, its cascode MSC and MN's cascode MNC
set top4 [expr {$n_edge + 4.0}]
set top5 [expr {$n_edge + 5.0}]
set ms [device sg13_lv_nmos 4.0 1.0 3 2.0 $top4 1]
set msc [device sg13_lv_nmos 5.0 0.25 4 7.14 $top5 1]
set mnc [device sg13_lv_nmos 5.0 0.13 5 10.66 $top5 1]

# Interdigitate diode MD and mirror MN about the centre
set top25 [expr {$n_edge + 2.5}]
set mdn [mirror_row sg13_lv_nmos 2.5 0.2 15.0 $top25 1 dAABAABAABAAd]

# Run the sources down to the ring
to_rail [concat [lindex $ms 0] [lindex $ms 2] [dict get $mdn S]] [expr {$n_edge + 0.1}] 1.3

# Bar NB on MS, VC on both cascodes
bar 2.21 5.93 $top4 1
bar 7.325 13.085 $top5 1
set vc_x 10.16
gate_riser [lindex $ms 2] [expr {$top4 + 0.37}] $low_nb
gate_riser $vc_x [expr {$top5 + 0.37}] $low_vc_dp

# Lift the drains to the lower tracks
risers [list [lindex $ms 1] [lindex $ms 3]] $top4 $low_ss_sn
risers [list [lindex $msc 0] [lindex $msc 2] [lindex $msc 4]] $top5 $low_ss_sn
risers [list [lindex $msc 1] [lindex $msc 3]] $top5 $low_xd_dm
risers [list [lindex $mnc 0] [lindex $mnc 2] [lindex $mnc 4]] $top5 $low_ss_sn
risers [list [lindex $mnc 1] [lindex $mnc 3] [lindex $mnc 5]] $top5 $low_vc_dp
risers [dict get $mdn A] $top25 $low_xd_dm 1
risers [dict get $mdn B] $top25 $low_ss_sn

puts "ophlo layout: PMOS mirror row"

# Place pull-up MU, MPD with MPO, MPB with MPC
set mu_bottom [expr {$p_edge - 1.0}]
set mpd_bottom [expr {$p_edge - 2.5}]
set mpb_bottom [expr {$p_edge - 5.0}]
set mu [device sg13_lv_pmos 1.0 0.13 1 2.4 $mu_bottom -1]
set mpd [mirror_row sg13_lv_pmos 2.5 0.13 3.9 $mpd_bottom -1 dABBAd]
set mpb [mirror_row sg13_lv_pmos 5.0 1.0 10.0 $mpb_bottom -1 dABBAd]

# Run the sources up to a VDD plate
set plate_y [expr {$p_edge + 0.67}]
to_rail [concat [lindex $mu 0] [dict get $mpd S] [dict get $mpb S]] [expr {$p_edge - 0.1}] $plate_y
rect m1 1.3 [expr {$p_edge + 0.14}] 24.3 [expr {$p_edge + 1.2}]
tie_strip ntap 2.3 [expr {$p_edge + 0.45}] 23.9 [expr {$p_edge + 0.95}]
rect nwell 1.9 15.0 24.4 [expr {$p_edge + 1.25}]

# Drop gates and drains to the upper tracks
bar 2.27 2.785 $mu_bottom -1
gate_riser 2.4 [expr {$mu_bottom - 0.37}] $up_en_nb
risers [lindex $mu 1] $mu_bottom $up_xd
risers [dict get $mpd A] $mpd_bottom $up_dp 1
risers [dict get $mpd B] $mpd_bottom $up_xd
risers [dict get $mpb A] $mpb_bottom $up_pb 1
risers [dict get $mpb B] $mpb_bottom $up_vc

puts "ophlo layout: cascode bias"

# Place the cascode bias MB, MC1 and MC2
set bias_bottom [expr {$p_edge - 2.0}]
set mb [device sg13_lv_nmos 2.0 1.0 1 25.6 $bias_bottom -1]
bar 25.81 27.11 $bias_bottom -1
gate_riser [lindex $mb 1] [expr {$bias_bottom - 0.37}] $up_en_nb
risers [lindex $mb 0] $bias_bottom $up_pb
set mc1 [device sg13_lv_nmos 2.0 0.5 1 28.2 $bias_bottom -1]
bar 28.07 28.87 $bias_bottom -1
risers [lindex $mc1 0] $bias_bottom $up_vc 1
set mc2 [device sg13_lv_nmos 1.0 2.0 1 29.8 $mu_bottom -1]
bar 30.01 32.31 $mu_bottom -1
gate_riser [lindex $mc2 1] [expr {$mu_bottom - 0.37}] $up_vc

# Join SC, sources up to a substrate strip
rect m1 28.93 [expr {$p_edge - 0.25}] 29.95 [expr {$p_edge + 0.35}]
set strip1 [expr {$p_edge + 1.85}]
tie_strip ptap 0.8 $strip1 [expr {$ring_right - 0.3}] [expr {$strip1 + 0.6}]
to_rail [list [lindex $mb 1] [lindex $mc2 1]] [expr {$p_edge - 0.1}] [expr {$strip1 + 0.3}]

puts "ophlo layout: channel"

# Join lower and upper tracks on Metal4
track $low_ss_sn 3.18 9.86 10.46 25.64
track $low_nb 0 30.45
track $low_vc_dp 9.86 10.46 10.97 13.41
track $low_xd_dm 7.57 9.23 15.96 28.8
track $up_xd 0 8.9
track $up_dp 4.72 12.2
track $up_pb 12.56 25.8
track $up_vc 9.96 32.38
track $up_en_nb 0 2.6 26.78 30.5
jumper 8.7 $low_xd_dm $up_xd
jumper $vc_x $low_vc_dp $up_vc
jumper 12.0 $low_vc_dp $up_dp
jumper 30.3 $low_nb $up_en_nb

puts "ophlo layout: M1 on its own well"

# Face two rows of 48 fingers across one VREF bar
set m1a_top 27.9
set m1b_bottom 28.9
set m1a [device sg13_lv_pmos 4.0 0.25 48 2.8 $m1a_top 1]
set m1b [device sg13_lv_pmos 4.0 0.25 48 2.8 $m1b_bottom -1]
set m1_first [lindex $m1a 0]
set m1_last [lindex $m1a end]
set vref_y [expr {($m1a_top + $m1b_bottom) / 2.0}]
rect m1 1.4 [expr {$m1a_top + 0.14}] 34.8 [expr {$m1b_bottom - 0.14}]
end_ties $m1_first $m1_last [expr {$m1a_top - 4.0}] $m1a_top
end_ties $m1_first $m1_last $m1b_bottom [expr {$m1b_bottom + 4.0}]
set vct_well_top [expr {$m1b_bottom + 4.4}]
rect nwell [expr {$m1_first - 1.45}] [expr {$p_edge + 3.1}] [expr {$m1_last + 1.46}] $vct_well_top

# Band DM on the outer halves, VCT on the inner ones
set dm_a [list [expr {$m1a_top - 3.85}] [expr {$m1a_top - 2.15}]]
set dm_b [list [expr {$m1b_bottom + 2.15}] [expr {$m1b_bottom + 3.85}]]
set vct_m1 [list [expr {$m1a_top - 1.85}] [expr {$m1b_bottom + 1.85}]]
foreach band [list $dm_a $dm_b $vct_m1] {
    rect m3 [expr {$m1_first - 0.2}] [lindex $band 0] [expr {$m1_last + 0.2}] [lindex $band 1]
}
lassign [alternate $m1a] even odd
band_vias $odd {*}$dm_a
band_vias $odd {*}$dm_b
band_vias $even [lindex $vct_m1 0] [expr {$m1a_top - 0.05}]
band_vias $even [expr {$m1b_bottom + 0.05}] [lindex $vct_m1 1]

# Bring VREF out at both ends
stack 1.6 $vref_y 1 3
stack 34.6 $vref_y 1 3
track $vref_y 0 1.8 34.4 37.6

puts "ophlo layout: pass device"

# Place the pass as one array of 60 fingers
set strip2 [expr {$vct_well_top + 0.6}]
tie_strip ptap 0.8 $strip2 [expr {$ring_right - 0.3}] [expr {$strip2 + 0.6}]
set pass_bottom [expr {$vct_well_top + 2.25}]
set pass_top [expr {$pass_bottom + 5.0}]
set pass [device sg13_lv_pmos 5.0 0.13 60 2.8 $pass_top 1]
set pass_first [lindex $pass 0]
set pass_last [lindex $pass end]
end_ties $pass_first $pass_last $pass_bottom $pass_top
rect nwell [expr {$pass_first - 1.45}] [expr {$pass_bottom - 0.4}] [expr {$pass_last + 1.45}] [expr {$pass_top + 0.35}]
set xg_y [expr {$pass_top + 0.37}]
bar 1.3 [expr {$pass_last - 0.125}] $pass_top 1

# Band VCT and VDD on Metal3 and Metal4 to the left edge
set vct_band [list [expr {$pass_bottom + 0.15}] [expr {$pass_bottom + 2.35}]]
set vdd_band [list [expr {$pass_bottom + 2.65}] [expr {$pass_top - 0.15}]]
lassign [alternate $pass] sources drains
band_vias $drains {*}$vct_band
band_vias $sources {*}$vdd_band
set band_end [expr {$pass_last + 0.2}]
foreach layer {m3 m4} {
    rect $layer 0 [lindex $vct_band 0] $band_end [lindex $vct_band 1]
    rect $layer 0 [lindex $vdd_band 0] $band_end [lindex $vdd_band 1]
}
rect via3 2.7 [expr {[lindex $vct_band 0] + 0.1}] [expr {$band_end - 0.1}] [expr {[lindex $vct_band 1] - 0.1}]
rect via3 2.7 [expr {[lindex $vdd_band 0] + 0.1}] [expr {$band_end - 0.1}] [expr {[lindex $vdd_band 1] - 0.1}]

# Widen VCT's exit below the band
set vct_pin [list 0 [expr {$vct_well_top - 0.1}] 2.6 [lindex $vct_band 1]]
rect m3 {*}$vct_pin
rect m4 {*}$vct_pin

puts "ophlo layout: straps"

# Strap VCT down to M1, DM down to the mirror
foreach x {4.0 8.0 12.5 20.0 25.5 31.5} {
    strap $x [lindex $vct_m1 0] [lindex $vct_band 1] [concat $vct_band $vct_m1]
}
foreach x {17.0 23.0 28.6} {
    strap $x [expr {$low_xd_dm - 0.25}] [lindex $dm_b 1] [concat $dm_a $dm_b]
    via 3 $x $low_xd_dm
}

# Run VDD down the right side to the mirror row
rect m4 $band_end [lindex $vdd_band 0] 35.8 [lindex $vdd_band 1]
rect m4 34.2 [expr {$plate_y - 0.25}] 35.8 [lindex $vdd_band 1]
rect via3 34.3 [expr {$plate_y - 0.15}] 35.7 [expr {$plate_y + 0.15}]
track $plate_y 23.4 35.8
stack 23.7 $plate_y 1 3

puts "ophlo layout: capacitors"

# Place Cc's halves and VREF's capacitor
set cc_bottom [expr {$ring_top + 1.2}]
set cc_y [expr {$cc_bottom + $half_cap}]
mim [expr {$cap_left - 0.6 - $half_cap}] $cc_y
mim [expr {$cap_left + $half_cap}] $cc_y
mim [expr {$cap_left + $half_cap}] [expr {0.2 + $half_cap}]

# Join Cc's bottom plates on Metal5, its top plates on TopMetal1
rect m5 [expr {$cap_left - 0.8}] [expr {$cc_bottom + 2.0}] [expr {$cap_left + 0.2}] [expr {$cc_y + $half_cap - 2.0}]
set xg_pad_y [expr {$cc_y - 1.6}]
rect m6 0.3 $xg_pad_y [expr {$cap_left + 1.2}] [expr {$xg_pad_y + 3.2}]

# Strap VDD up to Cc's bottom plate
foreach x {10.0 18.0 26.0 33.0} {
    strap $x [lindex $vdd_band 0] [expr {$cc_bottom + 1.5}] $vdd_band
    rect via4 [expr {$x - 0.3}] [expr {$cc_bottom + 0.3}] [expr {$x + 0.3}] [expr {$cc_bottom + 1.4}]
}

# Run XG up the left edge to Cc's top plate
stack 1.5 $xg_y 1 4
rect m3 0 [expr {$xg_y - 0.27}] 1.8 [expr {$xg_y + 0.28}]
rect m4 0.9 [expr {$xg_y - 0.13}] 2.1 [expr {$xg_pad_y + 2.6}]
rect via4 1.0 [expr {$xg_pad_y + 0.7}] 2.0 [expr {$xg_pad_y + 2.5}]
rect m5 0.7 [expr {$xg_pad_y + 0.4}] 2.9 [expr {$xg_pad_y + 2.8}]
rect via5 0.9 [expr {$xg_pad_y + 0.6}] 2.7 [expr {$xg_pad_y + 2.6}]

# Land VREF on its capacitor's top plate
set vref_pad_x [expr {$cap_left - 3.1}]
stack [expr {$vref_pad_x + 0.9}] $vref_y 3 5
rect m5 $vref_pad_x [expr {$vref_y - 1.2}] [expr {$vref_pad_x + 2.2}] [expr {$vref_y + 1.2}]
rect via5 [expr {$vref_pad_x + 0.2}] [expr {$vref_y - 1.0}] [expr {$vref_pad_x + 2.0}] [expr {$vref_y + 1.0}]
rect m6 [expr {$vref_pad_x - 0.4}] [expr {$vref_y - 1.6}] [expr {$cap_left + 1.2}] [expr {$vref_y + 1.6}]

# Tie that capacitor's bottom plate to the ring
rect m5 [expr {$ring_right - 0.2}] 2.0 [expr {$cap_left + 0.5}] 4.0
stack $ring_right 3.0 1 5

# Label the ports at the left edge, VSS on the ring
pin VDD m4 1 0 [lindex $vdd_band 0] 2.6 [lindex $vdd_band 1]
pin VSS m1 2 0.2 0.2 [expr {$ring_right + 0.3}] 0.8
pin EN m3 3 0 [expr {$up_en_nb - 0.25}] 2.0 [expr {$up_en_nb + 0.25}]
pin VREF m3 4 0 [expr {$vref_y - 0.25}] 1.8 [expr {$vref_y + 0.25}]
pin NB m3 5 0 [expr {$low_nb - 0.25}] 2.0 [expr {$low_nb + 0.25}]
pin VCT m4 6 {*}$vct_pin
pin XD m3 7 0 [expr {$up_xd - 0.25}] 2.0 [expr {$up_xd + 0.25}]
pin XG m3 8 0 [expr {$xg_y - 0.27}] 1.8 [expr {$xg_y + 0.28}]

finish ophlo_fvf
quit -noprompt
