source [file join [file dirname [info script]] leaf.tcl]

# cocap_mirror_p.tcl sets these before it sources this script
if {![info exists name]} {
    set name cocap_mirror
    set device sg13_hv_nmos
    set supply vss
}

# GEOMETRY
# Both units share one outline, 19.39 um by 4.72 um, which is the pmos
# nwell. The nmos ring then sits 0.62 um inside the outline, so an nmos unit
# may abut a pmos unit (NW.f1). Wires stop 0.105 um (0.12 um for the wide
# rail) short of the outline, so abutting units join no net; the level above
# bridges the rails it wants joined.
set width 19.39
set height 4.72
set center_x [expr {$width / 2.0}]
set center_y [expr {$height / 2.0}]
# Finger pitch that the generator gives with doverlap 0
set pitch 2.89
set rail_end [expr {$center_x - 0.105}]
set supply_end [expr {$center_x - 0.12}]

# Paint in microns from the centre of the unit
proc mirror_paint {layer x0 y0 x1 y1} {
    global center_x center_y
    leaf_paint $layer [expr {$center_x + $x0}] [expr {$center_y + $y0}] \
        [expr {$center_x + $x1}] [expr {$center_y + $y1}]
}

# Finger k has its gate centred at x = (k - 2.5) * pitch
proc mirror_finger {k} {
    global pitch
    return [expr {($k - 2.5) * $pitch}]
}

leaf_start $name

# DEVICES
# Six 2 um fingers, each on its own diffusion: dummy A B B A dummy. Every
# finger then sees the same diffusion ends. The generator's guard ring is the
# bulk tap.
leaf_device $device fingers 0 0 w 2 l 2 nf 6 doverlap 0 conn_gates 0 \
    guard 1 viasrc 0 viadrn 0 viagate 0
select cell fingers
lassign [select bbox] x0 y0 x1 y1
move [expr {$center_x - ($x0 + $x1) / 2.0}]um [expr {$center_y - ($y0 + $y1) / 2.0}]um
select clear

# SOURCE AND DRAIN RAILS
set rail_y [dict create da 0.55 s 0.0 db -0.55]
dict for {net y} $rail_y {
    mirror_paint metal2 -$rail_end [expr {$y - 0.15}] $rail_end [expr {$y + 0.15}]
}

# Left and right contact of fingers 1 to 4. Each drain faces the other
# device's drain, and the sources face the dummies and each other.
set contacts {1 {s da} 2 {db s} 3 {s db} 4 {da s}}
dict for {k nets} $contacts {
    set x [mirror_finger $k]
    foreach net $nets side {-1 1} {
        set y [dict get $rail_y $net]
        set xc [expr {$x + $side * 1.19}]
        mirror_paint via1 [expr {$xc - 0.1}] [expr {$y - 0.1}] \
            [expr {$xc + 0.1}] [expr {$y + 0.1}]
    }
}

# GATE RAILS
# Both poly contacts of each finger carry a rail, one above and one below.
foreach side {1 -1} {
    set y [expr {$side * 1.22}]
    mirror_paint metal2 -$rail_end [expr {$y - 0.105}] $rail_end [expr {$y + 0.105}]
    foreach k {1 2 3 4} {
        set x [mirror_finger $k]
        mirror_paint metal1 [expr {$x - 0.98}] [expr {$y - 0.105}] \
            [expr {$x + 0.98}] [expr {$y + 0.105}]
        mirror_paint via1 [expr {$x - 0.8}] [expr {$y - 0.1}] \
            [expr {$x + 0.8}] [expr {$y + 0.1}]
    }
}

# DUMMIES
# Gate to the ring above and below, source and drain joined across the
# finger and to the ring at the cell side.
foreach k {0 5} {
    set x [mirror_finger $k]
    mirror_paint metal1 [expr {$x - 0.13}] 1.14 [expr {$x + 0.13}] 1.6
    mirror_paint metal1 [expr {$x - 0.13}] -1.6 [expr {$x + 0.13}] -1.14
    mirror_paint metal1 [expr {$x - 1.32}] -0.13 [expr {$x + 1.32}] 0.13
}
mirror_paint metal1 -9.0 -0.13 [expr {[mirror_finger 0] - 1.2}] 0.13
mirror_paint metal1 [expr {[mirror_finger 5] + 1.2}] -0.13 9.0 0.13

# SUPPLY RAILS
# The ring's metal1 is widened to 0.29 um only, as a wider strip would need
# 0.22 um to the gate contacts (M1.e). The wide rail is on metal2.
foreach side {1 -1} {
    mirror_paint metal1 -9.005 [expr {$side * 1.51}] 9.005 [expr {$side * 1.8}]
    mirror_paint via1 -8.6 [expr {$side * 1.58}] 8.6 [expr {$side * 1.78}]
    mirror_paint metal2 -$supply_end [expr {$side * 1.575}] $supply_end [expr {$side * 2.24}]
}

leaf_finish $name

# OUTLINE AND THICK OXIDE
# Magic grows ThickGateOx only 0.27 um past the ring, which leaves 0.7 um
# between abutting units, under TGO.e (0.86 um). The hint fills the outline.
set units_before [units]
units microns
property FIXED_BBOX 0 0 $width $height
property MASKHINTS_THKOX 0 0 $width $height
units {*}$units_before

# PORTS
# Labels at the left ends of the upper rails, in the subcircuit's order
set left [expr {$center_x - $rail_end}]
set index 1
foreach {net y0 y1} {da 0.4 0.7 db -0.7 -0.4 g 1.115 1.325 s -0.15 0.15} {
    leaf_port $net metal2 $left [expr {$center_y + $y0}] [expr {$left + 0.4}] \
        [expr {$center_y + $y1}] $index
    incr index
}
set left [expr {$center_x - $supply_end}]
leaf_port $supply metal2 $left [expr {$center_y + 1.575}] [expr {$left + 0.4}] \
    [expr {$center_y + 2.24}] $index

save $name
quit -noprompt
