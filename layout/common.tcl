# OPHLO layout helpers

# Work in microns on the kit's generators
units microns
set ruleset $sg13g2::ruleset
set finger_pitch [expr {2 * [dict get $ruleset gate_to_diffcont] + 0.13}]

# Generate one MOS cell and return its name
proc mos_cell {device w l nf topc botc} {
    return [magic::gencell_makecell sg13g2::$device w $w l $l nf $nf m 1 \
        topc $topc botc $botc guard 0 conn_gates 0 full_metal 1 \
        viasrc 100 viadrn 100 viagate 0 doports 0]
}

# Place a MOS cell by the centre of its diffusion
# The side with a gate contact reaches further than the bare poly end, so the cell's
# origin sits off the diffusion's centre by half that difference.
proc place_mos {cell topc botc x y} {
    global ruleset
    set contact_end [expr {[dict get $ruleset gate_to_polycont] \
        + [dict get $ruleset contact_size] / 2.0 + [dict get $ruleset poly_surround]}]
    set bare_end [dict get $ruleset gate_extension]
    set offset [expr {($botc - $topc) * ($contact_end - $bare_end) / 2.0}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $x] [snap [expr {$y - $offset}]]
}

# Snap a coordinate to the 5 nm grid
proc snap {v} {
    return [format %.3fum [expr {round($v / 0.005) * 0.005}]]
}

# Set the box in microns on the grid
proc set_box {x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
}

# Paint a rectangle in microns
proc rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

# Draw a via of one cut centred at x y
# The kit's via procedures read the box in internal units.
proc via {n x y} {
    set_box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    units internal
    sg13g2::via${n}_draw
    units microns
}

# Pad a lone via landing to the metal's minimum area
proc landing {layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Draw a substrate or well tie ring by its centre line
proc tie_ring {type x1 y1 x2 y2 width} {
    global ruleset
    if {$type eq "ptap"} {
        set params [dict merge $ruleset {plus_diff_type psd plus_contact_type psc sub_type psub}]
    } else {
        set params [dict merge $ruleset {plus_diff_type nsd plus_contact_type nsc \
            sub_type nwell guard_sub_type nwell guard_sub_surround 0.31}]
    }
    dict set params diff_width $width
    box values 0 0 0 0
    box position [snap [expr {($x1 + $x2) / 2.0}]] [snap [expr {($y1 + $y2) / 2.0}]]
    sg13g2::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $params

    # Cover the whole ring with Metal1
    set h [expr {$width / 2.0}]
    rect m1 [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
    rect m1 [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    rect m1 [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
    rect m1 [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
}

# Label a port on metal
proc pin {name layer index x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Write GDS and a C-only extraction of the top cell
proc finish {top} {
    select top cell
    puts "ophlo layout: $top is [box width] x [box height] um"
    gds write $top.gds
    puts "ophlo layout: wrote $top.gds"
    extract do local
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o $top.spice
    puts "ophlo layout: extracted $top.spice"
}
