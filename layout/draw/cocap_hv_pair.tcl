source [file join [file dirname [info script]] leaf.tcl]

set name cocap_hv_pair
leaf_start $name

# OTA INPUT PAIR, COMMON CENTROID
# One row of diffusion with eight gate fingers of 5 um by 1 um, in segments of
# two fingers (10 um) as A B B A. Each segment is s-d-s, so neighbouring
# segments share their source strips:
#   strip  0  1  2  3  4  5  6  7  8
#   net    s  dp s  dm s  dm s  dp s
# A's gates are contacted at the top of the row, B's at the bottom, and all
# the wiring of B is the wiring of A mirrored about the row's middle.
# A dummy of two fingers at each end, everything on it tied to vdd, then an
# n+ ring (vdd) inside one nwell and a p+ ring (vss) around the nwell.

set finger_width 5
set gate_length 1
set segment_pitch 2.76  ;# two fingers, the end strips overlap
set dummy_gap 0.4  ;# dummy diffusion to row diffusion
set ring_gap 0.4  ;# n+ ring to dummy diffusion, left and right
set row_gap 0.9  ;# n+ ring to row diffusion, top and bottom
set ring_width 0.5
set nwell_enclosure 0.62  ;# nwell over the n+ ring (NW.e1)
set well_gap 0.7  ;# p+ ring to nwell (NW.f1 is 0.62)

# The generator's device, lower left of its cell at (0, 0), in um:
# diffusion 0.62 .. 3.68 by 0.62 .. 5.62; strip k from 0.62 + 1.38 k, 0.3
# wide, its metal2 0.2 wide from 0.67 + 1.38 k; gate j from 0.96 + 1.38 j.
set device_x0 0.62
set device_x1 3.68
set device_y0 0.62
set device_y1 [expr {$device_y0 + $finger_width}]

# PLACEMENT
set margin [expr {$ring_width + $nwell_enclosure + $well_gap + $ring_width}]  ;# p+ outer edge to n+ inner edge
set dummy_left [expr {$margin + $ring_gap - $device_x0}]  ;# left dummy cell
set x0 [expr {$dummy_left + $device_x1 + $dummy_gap}]  ;# row diffusion, left
set first_segment [expr {$x0 - $device_x0}]  ;# first segment's cell
set x1 [expr {$first_segment + 3 * $segment_pitch + $device_x1}]  ;# row diffusion, right
set dummy_right [expr {$x1 + $dummy_gap - $device_x0}]  ;# right dummy cell
set row_bottom [expr {$margin + $row_gap}]  ;# row diffusion, bottom
set segment_bottom [expr {$row_bottom - $device_y0}]
set row_top [expr {$row_bottom + $finger_width}]  ;# row diffusion, top
set row_middle [expr {($row_bottom + $row_top) / 2.0}]
set width [expr {$dummy_right + $device_x1 + $ring_gap + $margin}]
set height [expr {$row_top + $row_gap + $margin}]

set segment [list w $finger_width l $gate_length nf 2 guard 0 viagate 0]
leaf_device sg13_hv_pmos xa1 $first_segment $segment_bottom {*}$segment topc 1 botc 0
leaf_device sg13_hv_pmos xb1 [expr {$first_segment + $segment_pitch}] $segment_bottom {*}$segment topc 0 botc 1
leaf_device sg13_hv_pmos xb2 [expr {$first_segment + 2 * $segment_pitch}] $segment_bottom {*}$segment topc 0 botc 1
leaf_device sg13_hv_pmos xa2 [expr {$first_segment + 3 * $segment_pitch}] $segment_bottom {*}$segment topc 1 botc 0
leaf_device sg13_hv_pmos xd1 $dummy_left $segment_bottom {*}$segment topc 1 botc 1 viasrc 0 viadrn 0
leaf_device sg13_hv_pmos xd2 $dummy_right $segment_bottom {*}$segment topc 1 botc 1 viasrc 0 viadrn 0

# x of strip k's metal2, left edge
proc strip {k} {
    global first_segment
    return [expr {$first_segment + 0.67 + 1.38 * $k}]
}

# WELL AND RINGS
proc draw_ring {type contact x0 y0 x1 y1 width} {
    # diffusion and metal1 ring inside the outline x0 y0 x1 y1
    foreach {left bottom right top} [list $x0 $y0 $x1 [expr {$y0 + $width}] \
                            $x0 [expr {$y1 - $width}] $x1 $y1 \
                            $x0 $y0 [expr {$x0 + $width}] $y1 \
                            [expr {$x1 - $width}] $y0 $x1 $y1] {
        leaf_paint $type $left $bottom $right $top
        leaf_paint metal1 $left $bottom $right $top
    }
    # contacts 0.16 wide along the middle of each side, clear of the corners
    set contact_low [expr {($width - 0.16) / 2.0}]
    set contact_high [expr {$contact_low + 0.16}]
    set inset [expr {$width + 0.1}]
    leaf_paint $contact [expr {$x0 + $inset}] [expr {$y0 + $contact_low}] [expr {$x1 - $inset}] [expr {$y0 + $contact_high}]
    leaf_paint $contact [expr {$x0 + $inset}] [expr {$y1 - $contact_high}] [expr {$x1 - $inset}] [expr {$y1 - $contact_low}]
    leaf_paint $contact [expr {$x0 + $contact_low}] [expr {$y0 + $inset}] [expr {$x0 + $contact_high}] [expr {$y1 - $inset}]
    leaf_paint $contact [expr {$x1 - $contact_high}] [expr {$y0 + $inset}] [expr {$x1 - $contact_low}] [expr {$y1 - $inset}]
}
set ntap_edge [expr {$ring_width + $well_gap + $nwell_enclosure}] ;# n+ ring outer edge
leaf_paint nwell [expr {$ntap_edge - $nwell_enclosure}] [expr {$ntap_edge - $nwell_enclosure}] \
    [expr {$width - $ntap_edge + $nwell_enclosure}] [expr {$height - $ntap_edge + $nwell_enclosure}]
draw_ring hvnsd hvnsc $ntap_edge $ntap_edge [expr {$width - $ntap_edge}] [expr {$height - $ntap_edge}] $ring_width
draw_ring hvpsd hvpsc 0 0 $width $height $ring_width

# DUMMIES
# One metal1 plate over each dummy, from the n+ ring to its inner diffusion
# edge, ties its gates, source and drain to vdd.
set ntap_inner [expr {$ntap_edge + $ring_width}]
leaf_paint metal1 $ntap_inner $ntap_inner [expr {$dummy_left + $device_x1}] [expr {$height - $ntap_inner}]
leaf_paint metal1 [expr {$dummy_right + $device_x0}] $ntap_inner [expr {$width - $ntap_inner}] [expr {$height - $ntap_inner}]

# GATES
# A metal1 strap over the gate contacts along the top (inp) and the bottom
# (inm), both from above strip 0 to the last finger, then a via stack above
# strip 0 up to metal3, which leaves the cell on the left.
set strip_centre [expr {[strip 0] + 0.1}]  ;# strip 0 centre
set strap_left [expr {$strip_centre - 0.25}]
set strap_right [expr {$strip_centre + 0.25}]
set gate_right [expr {$first_segment + 3 * $segment_pitch + 3.32}]  ;# last finger's contact metal, right
foreach {side y} [list top $row_top bot $row_bottom] {
    if {$side eq "top"} {set direction 1} else {set direction -1}
    # y measured away from the row's diffusion edge
    proc offset {d} "expr {$y + $direction * \$d}"
    proc band {layer x0 d0 x1 d1} {
        set low [offset $d0]
        set high [offset $d1]
        if {$low > $high} {lassign [list $low $high] high low}
        leaf_paint $layer $x0 $low $x1 $high
    }
    band metal1 $strap_left 0.115 $gate_right 0.325
    band metal1 $strap_left 0.115 $strap_right 0.6
    band metal2 $strap_left 0.2 $strap_right 0.6
    band metal3 0 0.2 $strap_right 0.6
    band via1 [expr {$strip_centre - 0.1}] 0.3 [expr {$strip_centre + 0.1}] 0.5
    band via2 [expr {$strip_centre - 0.1}] 0.3 [expr {$strip_centre + 0.1}] 0.5
}

# DRAINS
# Metal2 risers from the drain strips to a track above (dp) or below (dm) the
# row; both tracks run from strip 1 to the right edge.
set track_left [strip 1]
foreach {side y strips} [list top $row_top {1 7} bot $row_bottom {3 5}] {
    if {$side eq "top"} {set direction 1} else {set direction -1}
    proc offset {d} "expr {$y + $direction * \$d}"
    band metal2 $track_left 0.5 $width 0.9
    foreach k $strips {
        band metal2 [strip $k] -0.03 [expr {[strip $k] + 0.2}] 0.9
    }
}

# SOURCE
# A metal3 bus along the row's middle, with a via2 on each source strip,
# down to metal2 at the right edge.
leaf_paint metal3 [expr {[strip 0] - 0.05}] [expr {$row_middle - 0.25}] $width [expr {$row_middle + 0.25}]
foreach k {0 2 4 6 8} {
    leaf_paint via2 [strip $k] [expr {$row_middle - 0.1}] [expr {[strip $k] + 0.2}] [expr {$row_middle + 0.1}]
}
leaf_paint metal2 [expr {$width - 0.5}] [expr {$row_middle - 0.25}] $width [expr {$row_middle + 0.25}]
leaf_paint via2 [expr {$width - 0.35}] [expr {$row_middle - 0.1}] [expr {$width - 0.15}] [expr {$row_middle + 0.1}]

leaf_finish $name

# PORTS
leaf_port inp metal3 0 [expr {$row_top + 0.2}] 0.4 [expr {$row_top + 0.6}] 1
leaf_port inm metal3 0 [expr {$row_bottom - 0.6}] 0.4 [expr {$row_bottom - 0.2}] 2
leaf_port dp metal2 [expr {$width - 0.4}] [expr {$row_top + 0.5}] $width [expr {$row_top + 0.9}] 3
leaf_port dm metal2 [expr {$width - 0.4}] [expr {$row_bottom - 0.9}] $width [expr {$row_bottom - 0.5}] 4
leaf_port s metal2 [expr {$width - 0.5}] [expr {$row_middle - 0.25}] $width [expr {$row_middle + 0.25}] 5
leaf_port vdd metal1 $ntap_edge [expr {$row_middle - 0.25}] [expr {$ntap_edge + $ring_width}] [expr {$row_middle + 0.25}] 6
leaf_port vss metal1 0 [expr {$row_middle - 0.25}] $ring_width [expr {$row_middle + 0.25}] 7

puts "cell $name [format %.2f $width] x [format %.2f $height] um"
save $name
quit -noprompt
